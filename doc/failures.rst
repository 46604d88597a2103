Design failures
===============

Each failure met while designing the column, with its cause and its fix. The
runs named are schematic runs at the corner given, unless they say extracted.

Sense front end and trim DAC
----------------------------

Sense nodes started every read from VDD
    With the sinks gated by SAE, the clamps charged SN and SNB to VDD through
    the precharged data lines during every precharge phase. Each read then
    spent 2 ns discharging them, and the 1 V swing on the clamp drains kicked
    VCLAMP by 60 mV through the clamps' overlap capacitance (front-end bench at
    tt). The branch switch was moved to the clamp source, a PMOS on the
    inverted SAE, and the sinks were left on. The sense nodes now rest at VSS,
    and the data lines settle within 0.4 ns of the word line.

Load gate line dipped when the loads switched on
    A series switch on the load sources cut the loads' channels off between
    reads. Their channel charge was drawn from VBP when they turned on, a dip
    of 50 mV at tt. The loads now have no switch: they sit in triode with
    their drains at the precharged data line and carry no current until the
    clamp branch opens. The dip at the strobe is 15 mV.

DAC step almost twice its value
    Unit sources of 0.15 um by 0.6 um gave 0.92 uA a code against 0.5 uA,
    because the narrow device conducts more than its W/L ratio to the 24 um
    loads predicts. The unit length was raised to 1.1 um. The step is now
    measured at every corner by the calibration bench.

DAC range lost at the slow corners
    The DAC units mirrored the load gate line, whose current is
    (VDD - V_SG)/R from the rppd reference. At 1.08 V with slow thresholds the
    unit current fell to about 55% of its typical value (0.13 uA against
    0.23 uA in an operating-point run of the reference alone), so the
    calibration sweeps at +5 and -5 uA never flipped at ss_cold and ss_hot
    and the step read 0.31 uA at most (first sign-off run, 2026-12-25,
    schematic). A weak-inversion beta multiplier, whose current follows T/R,
    was tried next: its unit current still spread from 0.69 to 1.13 times the
    typical value over the five corners, because the cold corners lose the
    PTAT share and the wcs resistor, which is too wide for the 0.4 to 0.6 uA
    row. The DAC now has its own threshold-difference reference, a
    short-channel diode against a long-channel device with a resistor in its
    source, whose unit current stays within 0.248 to 0.278 uA at the five
    corners (operating-point runs of the reference alone).

DAC step short at the data lines
    The DAC's step at the sense nodes was 0.51 uA at tt, but the test current
    at the data lines that moves DOUT's flip by one code was 0.41 uA (the
    dac_threshold bench at tt). The clamps' output conductance at the sense
    nodes takes part of the DAC's current there, while a data-line current
    reaches the sink almost whole. The reference resistor of the DAC was cut
    from 560 to 480 squares, so that the step at the sense nodes is 0.59 uA
    and the step at the data lines 0.49 uA at tt. 456 squares gave 0.52 uA.

DAC ends one-sided at the data lines
    With the drawn blocks extracted, the 480-square DAC gave a step of
    0.509 uA at tt but ends of -8.56 and +7.23 uA against code 16, so the low
    end lay 0.06 uA beyond one step from -8.0 uA (dac_threshold at tt). The
    transfer at the data lines bows by about 0.8 uA between its ends, because
    the two branch currents differ by the DAC's current at the flip point. The
    resistor is now 488 squares, which gives 0.500 uA and ends of -8.36 and
    +7.15 uA.

DAC step error of a whole step under mismatch
    Units of 0.15 um by 1.1 um gave the drawn DAC a step error of up to
    1.06 LSB over 30 mismatch samples at tt (dac_codes), and in ten offset
    samples at tt the search ended up to three codes from balance, with
    residuals to 1.47 uA, each at or next to the change of the top bit. The
    units and the reference fingers are now 0.45 um by 3.3 um, nine times the
    area at the same ratio, and the schematic's step error over the same 30
    samples is at most 0.23 LSB.

Drawn DAC unsettled the search in the column
    With the drawn trim_dac extracted in every bench of the column (CI run of
    commit 502e9d8), the residual offset reached 1.31 uA over the 64 tt
    samples with a signed mean of +0.28 uA, the calibration code was one LSB
    from the sweep's best at tt, and the flip-point step at ss_cold was
    0.67 uA, where the DAC's own DC run showed a step error under 0.001 LSB.
    The same column with the DAC's schematic gave a residual of at most
    0.44 uA with a signed mean of +0.05 uA over 30 tt samples, and a step of
    0.56 uA at ss_cold. Flip currents at codes 7, 8, 15 and 16 (tt) of
    variants of the extracted netlist, each with one group of wiring
    capacitors removed, gave the cause. The steering NANDs switch with SAE,
    and their 1.2 V gate edges reach SN and SNB through the gate lines' wiring
    (3.0 fF to the sense nodes, and more through the unit lines), which does
    not grow with the bit's weight (about 0.10 fC for bit 0 against 0.40 fC for
    bit 4). The strobe fires 0.3 to 0.7 ns after the gates settle, so that
    charge is comparable with the DAC current that has flowed, and the step
    from code 15 to 16 came out 2.36 LSB. The drain lines' capacitance adds a
    smaller part. The coupling to VBD and between lines, and any dependence on
    earlier codes, were ruled out. Steering the units from the code alone, with
    no SAE gating and no park switch, kept every step error within 0.25 LSB on
    the schematic and on the extracted netlist in those runs. The units are
    now steered from the code alone (the review of steering from the code in
    the design review), and the column simulates the drawn DAC extracted.

Step at the data lines too large once the code steered the DAC
    With the steering held through the cycle, the units' current has settled
    in the sinks by the strobe, and the dac_threshold bench at tt gave a step
    of 0.640 uA with the reference at 488 squares (schematic). At 624 squares
    it gave 0.491 uA on the schematic and 0.536 uA with the drawn DAC
    extracted, whose wiring adds to the current at the strobe. The reference
    was set to 668 squares, which gave 0.503 uA extracted, with ends of -8.13
    and +7.45 uA.

DAC not gated by the sense enable
    Steered from the code alone, the DAC had no SAE input, and with SAE low it
    still drove 3.41 uA into each of SN and SNB at tt, 6.58 to 7.37 uA
    together over the five corners, into the always-on sinks (the dac_gating
    bench on commit 1134bea, the column idle with the drawn blocks
    extracted). The specification's supply row has the DAC gated by the sense
    enable, and no bench measured it, because the supply row takes only the
    average current. The steered currents now meet on two summed lines, and
    SAE switches each line through an NMOS pass switch to its sense node and
    an NMOS dump switch to VSS, so the units and the reference run on and the
    sense nodes get leakage only: about 1 pA at tt. The steering gates still
    follow the code alone, and one pair of gates serves every code, so no
    edge that differs with the code reaches the sense nodes. The DAC's
    current now starts at SAE, as a read's does, and at 668 squares the step
    at the data lines fell to 0.387 uA at tt (schematic). 540 squares gave
    0.552 uA with the drawn DAC extracted, and the reference is 596 squares,
    which gives 0.497 uA and ends of -8.08 and +7.33 uA (dac_threshold at tt,
    extracted).

Reference current lost with the long NMOS in two fingers
    Drawing the reference's long NMOS (8 um by 2 um) as two 4 um fingers passed
    LVS, but the current at code 0 fell from 9.34 to 8.55 uA at tt in the
    extracted DAC. It is drawn as one finger, as in the schematic.

Buried layer notches beside narrow well taps
    The kit's deck builds nBuLay under every n-well wider than about 3 um, and
    a 1 um ntap1 in such a well cut a notch in it (NBL.a). The DAC's well taps
    span their wells, 4 um wide.

Residual after trim on one side of zero
    The search keeps a bit whenever DOUT reads zero, so it ends on the last
    code that reads zero and leaves an offset between zero and one step
    (signed mean +0.22 uA at tt, CI run of commit 551212a). One more DAC unit
    now sits on SNB during the search only, so the search ends on the code
    nearest balance. Ten tt samples of the offset bench then gave a residual
    from -0.28 to +0.28 uA.

StrongARM latch
---------------

Access time over its limit once the latch was drawn
    With three delay pairs in the strobe chain, the drawn latch took 2.75 ns
    from SAE to DOUT at ss_hot for 30 mV of input (2.44 ns on the schematic),
    and the column's access time with the drawn blocks was 2.73 ns there
    against 2.5 ns. Every 0.1 fF of wiring on a stage of the long-channel
    chain adds about 4% to its delay. The chain now has two pairs: the drawn
    latch takes 2.23 ns, and the column's access time at ss_hot is 2.20 ns.
    The sense-node difference at the strobe at fs_cold, where the strobe comes
    first, fell from 20.3 to 17.4 mV (front-end bench, schematic).


Latch hysteresis
    A +2 mV input read 0 right after a one (latch bench at tt). The SR latch's
    NMOS were driven directly from the latch outputs, so the outputs' gate
    load depended on the held state. Isolation inverters now drive the SR
    latch, and their outputs start high in every cycle.

Latch offset followed the time since the last strobe
    The latch tail floated while the strobe was low and decayed through the
    input pair, from 0.35 V at the next cycle start after a comparison to
    0.14 V after idle cycles. Its start voltage set the first burst of tail
    current, so the first comparison after idle cycles and one that followed
    a comparison flipped at currents up to 0.22 uA apart in five tt mismatch
    samples (scratch runs of the offset bench's decision deck). The tail now
    has a reset device like the other internal nodes, and the three samples
    with the largest shift, run again, differ by 0.06 uA or less.

Slow path to DOUT
    A NOR SR latch with a series PMOS stack took 230 ps from the decision to
    DOUT. It was replaced by a NAND SR latch, and DOUT is a second NAND of the
    set input and QB, so a one reaches DOUT two gates after the decision. The
    unequal load this gave the two outputs was balanced with a copy of the
    output NAND.

Latch offset too large
    30 fixed-seed mismatch runs at tt gave 9.7 mV sigma against the 6 mV of
    the offset budget. The 8 um tail gave the input pair so much overdrive that
    its gain ahead of regeneration was about one, and runs with mismatch on one
    device group at a time showed the cross-coupled PMOS dominating. The tail
    was cut to 2.5 um, the input pair widened to 8 um, the cross-coupled PMOS
    to 3 um and the NMOS to 2 um by 0.2 um. The same runs give 6.1 mV sigma, at
    the cost of the decision time (228 ps against 175 ps at tt for 30 mV).

Raw offset 2.5 times wider at tt than at ss_hot
    The signed offset before trim had a sigma of 3.2 uA at tt and 1.2 uA at
    ss_hot (CI run of commit 52fa385), so a few percent of amplifiers could
    not be trimmed. Scratch runs with the kit's mismatch switched on one
    device group at a time (32 seeds at tt, 16 at ss_hot, reltol 1e-3) put
    2.5 uA of it at tt in the latch and 0.85 uA in the front end. The latch
    alone showed 11 mV at tt against 5.6 mV at ss_hot, most of it from the
    kit's absolute 2 nm length term, which does not shrink with area and
    weighs most on 0.13 um devices in strong inversion, and the sinks'
    transimpedance at tt was half that at ss_hot (3.2 against 6.2 kOhm). The
    sinks were narrowed from 1.2 to 1.02 um and the load reference resistor
    lengthened from 540 to 680 squares, which raises the transimpedance by
    about 17% with the ss_hot sense node unchanged, and the input pair was
    lengthened to 0.26 um. At 24 um wide the pair gave 1.35 uA at tt in the
    scratch runs but 1.64 uA over the 30 tt samples of the CI run of commit
    d4c60a4 (0.87 uA at ss_hot), over the 1.6 uA row. At 32 um it gives
    1.52 uA over the same 30 tt samples (signoff sim, commit 551212a), at
    the cost of access time (2.40 ns against 2.11 ns at ss_hot).

Sense front end layout
----------------------

Sense-node difference unequal between the two reads
    A first drawing gave 33.6 and 26.3 mV for reads from the two data lines
    (front-end bench, extracted, tt), because DLB's track had a VDD shield
    beside it and SN's ran next to VCLAMP. Each row now has its own tracks,
    joined by mirrored Metal3 jumpers, with like neighbours on both sides of
    each matched track, and the two reads differ by less than 0.6 mV.

Junction area counted twice on dummies
    Where a dummy shared diffusion with a signal net, Magic's extraction gave
    the dummy that net's whole junction area a second time (7.9 um2 more on
    cs). The clamp dummies are separate islands tied to VSS.

Bitcell, mux and precharge
--------------------------

Cell current too high
    A minimum access device (0.15 um by 0.13 um) gave 57 uA at tt and 84 uA at
    fs_cold, above the 50 uA load current. The access device sets the read
    current, so its length was raised to 0.8 um (21 uA at tt, 32 uA at
    fs_cold).

Cell could not be written
    With the long access device and a minimum pull-up, Q stayed at 0.95 V at tt
    and 0.90 V at sf_cold with BL at 0 V. The pull-up was lengthened to 0.3 um,
    which leaves at least 0.18 V of write margin.

Mux drop too large at fs_cold
    2 um pass devices dropped 113 mV at 35 uA at fs_cold, where the slow cold
    PMOS has little gate drive at a 0.85 V data line. They were widened to
    5 um, which drops 37 mV.

Benches
-------

A post script sampled a run of another sequence
    After the column sequence was shortened, the post script rebuilt the new
    sequence and sampled an older run of the old one. It now checks that the
    run ends exactly where its sequence ends, and fails otherwise.

TRIM arrived 1.1 ns after the clock
    d_cosim delays its outputs by 1 ns unless its model sets ``delay``, so TRIM
    settled only 0.4 ns before SAE, close to the comparison it must precede.
    Every bench now sets ``delay=10p``, and TRIM follows CLK by 0.1 ns through
    the bench's kit buffer.

The calibration logic stopped after an ngspice reset
    d_cosim left the outputs of cal_fsm at 0 after a ``reset`` in the same
    ngspice session, so a second search in a control loop never finished. The
    calibration bench therefore runs both searches in one transient, with a
    second RST_N pulse between them.

Reads that could not fail
    In the column and weak-cell sequences some reads expected the bit that
    DOUT already held from the read before, so a DOUT stuck at its power-up
    level passed them. The column sequence now writes the checkerboard in two
    chains (even rows, odd rows) whose reads alternate in state, and every
    read after the first expects the complement of the one before it. The
    weak-cell run reads a cell holding the complement first.

Offset and calibration runs far over the CI budget
    The offset bench ran every decision of its bisection as its own ngspice
    run of two cycles, 15 to 17 runs and 2.2 CPU minutes a mismatch sample,
    and the calibration bench swept all codes with cal_fsm in d_cosim. Any
    XSPICE event instance (d_cosim, or a single adc_bridge) roughly doubles
    the timepoints that ngspice takes in every cycle (439 against 241 in a
    two-cycle decision run of the offset circuit at tt), so the logic now
    runs only where it acts. The offset bench calibrates in one run with
    cal_fsm and measures every threshold in a second run without XSPICE,
    where a behavioural test-current controller on the bench side steps the
    current from each decision. The calibration sweep runs without the
    logic, and the column sequence has no idle cycles apart from the 1 us
    idle period that it tests.

Offset thresholds off by up to 0.9 uA
    The first cut of the offset search run, at reltol 1e-3 and ngspice's
    default truncation tolerance, put the residual 0.8 to 0.9 uA and the
    first read after idle up to 0.6 uA from runs of the same samples at
    reltol 1e-4 (three tt samples). The charge that SAE's fall leaves on the
    DAC's steering nodes came out about 30 mV wrong. The search run now sets
    trtol 2, which gives the reltol 1e-4 thresholds to within 1/16 uA.

Calibration sweep out of code order
    At reltol 1e-3 each tt sweep read one code beside its flip point out of
    order, which gave a code error of 1 LSB where runs at 3e-4 and 1e-4 give
    0. The calibration decks now run at reltol 3e-4.

Second calibration search never finished
    With six cycles a search, the rising CLK edge that makes the first
    search's code final fell on the second search's reset, and the second
    search had no such edge at all. Each search of the calibration bench now
    has seven cycles.

Offset search stopped on a time step too small
    In the CI run of commit a2badc7 one ss_hot sample stopped in a latch
    decision close to balance, with a largest step of 10 ns and of 2 ns
    alike. The search run now runs once more at reltol 3e-4 when that
    happens, which ran through with the thresholds of a run in trapezoidal
    integration, and says so in a note.

Start-up fault stopped on a time step too small
    With the front end and the latch extracted, the planted start-up fault's
    run at ss_cold stopped on a time step too small 56 ns into the fast ramp,
    in a kit buffer on the bench supply, so the fault gave no value and was
    not caught (CI run of commit 33c539f). The startup bench runs at reltol
    3e-4, where that run goes through and misses the row at 30 us.

Access figures taken from the wrong edges
    The access post script took the first strobe after SAE rose with no
    bound, word line 15 for every row other than 0, and the first DOUT
    crossing, so a missing edge borrowed the next read's and a ringing output
    read early. Every edge is now bounded to its read's cycle, the access time
    is taken at DOUT's last crossing before the sample, settling is
    interpolated between time steps, and a supply current of the wrong sign
    fails. The known-answer tests that found these stay in the suite.

Real-number model
-----------------

Model's DAC step 25% above the transistors'
    The model bench took the DAC's weight at the strobe instant from the front
    end's run, against the difference that a full read gives there, and the
    model's step referred to the data lines came out at 0.627 uA at tt against
    the dac_threshold bench's 0.503 uA (the records of commit bd209c3). The
    latch went on integrating the sense nodes after its strobe while a read's
    difference still grew and the DAC's, steered from the code alone and
    ungated then, had settled, so the weight at the strobe instant overstated
    the DAC. The model bench now finds the test currents that flip DOUT at
    codes 0, 16 and 31, with the latch deciding as in the column. The model's
    step lay within 1.2% of dac_threshold's at every corner in the records
    of commit 576e815, and within 1.3% with the DAC gated by SAE on commit
    ad4643b (Records, The DAC's transfer).

Model's decision moved with the absolute time
    The front end's model compared the simulation time with the end of
    settling in floating point, so at some absolute times settling began one
    time step late, and one code's flip offset moved by 0.0012 uA. The model
    now counts its steps from the SAE edge.

Build
-----

A fault's layout build lost a PCell module
    In the CI run of commit c84ca86 the build of the planted fault
    dac_unit_length stopped in the kit's PCell library with a missing
    via_stack_code module, while the start-up fault's copy built the same
    layout at the same time. The library writes each preprocessed module to
    TMPDIR under a fixed name and deletes it after loading, so the two KLayout
    runs deleted each other's module. Every KLayout run of the Makefile now
    gets a TMPDIR of its own, and three copies then built two layouts each at
    the same time without error.
