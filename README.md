# isobit-sense read column

A self-calibrating current-mode SRAM read column for the IHP SG13G2 process,
designed at transistor level on the kit's sg13_lv devices for 1.08 to 1.32 V
and -20 to 100 C. It holds two bitline pairs of 16 6T cells on 16 shared word
lines, a read-only 2:1 PMOS column mux and one clamped-bitline current sense
amplifier. PMOS common-gate clamps, biased from a quarter-size replica, hold
both data lines at one level and pass the cell current into triode NMOS sinks.
A PMOS-input StrongARM latch resolves the sense-node difference, and an SR
latch holds DOUT until the next strobe. A 5-bit offset-binary current DAC
across the sense nodes (code 16 is zero, 0.5 uA a step referred to the data
lines) cancels the amplifier's offset, and its code is found by a SAR search in
the calibration logic (cal_fsm) once after power-up, with the word lines off.
The sense front end, the trim DAC and the latch are drawn, and every bench of
the column simulates them from their extracted netlists (see Layout).

## Block diagram

```
 WL[15:0] ─────────────┬───────────────────────┐
             ┌─────────┴─────────┐   ┌─────────┴─────────┐
             │ 16 x bitcell      │   │ 16 x bitcell      │
             │ precharge         │   │ precharge         │
             │ write_driver      │   │ write_driver      │
             └─BL0──────────BLB0─┘   └─BL1──────────BLB1─┘
                         └──── column_mux ────┘      SEL[1:0], WE
                                DL │    │ DLB
             ┌─────────────────────┴────┴─────────────────┐
  SAE ──────►│ sense_frontend   loads, clamp switches,    │
  PRE_B,EQ_B►│   clamps, replica, sinks, reference, MIM   │
  TRIM[4:0] ►│ trim_dac ─────────► SN │    │ SNB          │
             │ strongarm_latch   strobe delay, latch, SR  │──► DOUT
             └─────────────────────────────────────────────┘
  CLK, RST_N, DOUT ──► cal_fsm ──► TRIM[4:0], CAL_DONE
```

## Results

Every figure below is from `.ci/run` on a fresh clone of commit daff6ed, on
2026-12-26 (`signoff run` on each configuration in signoff/), at the five corners of the
specification: tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V,
100 C), sf_cold (1.08 V, -20 C) and fs_cold (1.32 V, -20 C). The sense front
end, the trim DAC and the latch are simulated from their extracted layouts in
every bench, and the rest of the column (cells, precharge, write drivers and
mux) from its schematic with estimated wire loads; the View column says
"extracted" where the drawn blocks take part. The offset rows use fixed-seed
mismatch samples at tt and ss_hot. Every configuration's run ended SIGNOFF
PASS. The datasheet (doc/datasheet.rst) gives every row at every corner from
the same run.

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| column: calibrate, write and read 32 cells, bit errors | 0 | 0 | every corner | extracted |
| access time, WL 50% to DOUT 50% | 2.5 ns | 2.21 ns | ss_hot (1.35 ns at tt) | extracted |
| access time at tt, stretch | 1.8 ns | 1.35 ns | tt | extracted |
| weak cell, 3 sigma weak access and pull-down, bit errors | 0 | 0 | every corner | extracted |
| bitline differential at the strobe | 200 mV | 88 mV | fs_cold | extracted |
| calibration cycles | 20 | 6 | every corner | extracted |
| calibration code against the exhaustive sweep | 1 LSB | 0 LSB | every corner | extracted |
| residual offset, 30 samples at tt and ss_hot | 2 uA | 0.44 uA | tt (0.31 uA at ss_hot) | extracted |
| residual offset, 64 samples at tt, stretch | 1 uA | 0.56 uA | tt | extracted |
| offset before trim, printed only | none | 3.3 uA | tt | extracted |
| sigma of the offset before trim, 30 samples (the project's own row) | 1.6 uA | 1.38 uA | tt (0.82 uA at ss_hot) | extracted |
| signed mean of the residual, 30 samples, printed only | none | +0.03 uA | tt (-0.01 uA at ss_hot) | extracted |
| shift of the first comparison after 1 us idle, printed only | none | -0.50 to +0.31 uA | tt and ss_hot | extracted |
| supply current, back-to-back reads at 100 MHz | 120 uA | 109.8 uA | tt | extracted |
| trim DAC current into SN and SNB with SAE low, idle column (own row) | 0.05 uA | 3.1 pA | ss_hot | extracted |
| trim DAC step from the sweeps' flip points (own row) | 0.4 to 0.6 uA | 0.45 to 0.53 uA | 0.45 at ss_hot | extracted |
| trim DAC step at the data lines, codes 0 and 31 (own row) | 0.48 to 0.52 uA | 0.497 uA | tt | extracted |
| trim DAC ends against code 16 at the data lines (own rows) | -8.0 and +7.5 uA within one step | -8.08 and +7.33 uA | tt | extracted |
| DAC step spread over mismatch at the sense nodes, printed only | none | 3.3% (sigma/mean) | tt | extracted |
| bias start-up, settling after VDD | 1 us | 0.60 us | ss_cold | extracted |
| model agreement, access time of the real-number model against the transistors | 15% | 1.6% | ss_hot (1.2% at tt) | model against extracted |
| calibration logic bench around the model, failed checks | 0 | 0 of 1778 | tt | model and RTL |
| reset test, outputs unknown after reset | 0 | 0 | tt | RTL |
| routed calibration logic, worst setup and hold slack over slow and fast corners | 0 ns | 0.72 and 0.18 ns | tt | routed |
| routed calibration logic, violations after detailed routing | 0 | 0 | tt | routed |
| DAC step at the sense nodes that the model takes (own row) | 0.4 to 0.6 uA | 0.475 uA | tt | extracted |
| comparator noise referred to a data-line current, estimate from .noise, stretch (own row) | 300 nA | 150 nA | tt (102 nA at ss_hot) | extracted |

The drawn blocks' own rows, each in its own configuration on the extracted
block at every corner, in the same run: the sense-node difference at the
strobe is at least 17.1 mV (fs_cold, limit 15 mV), the latch resolves 30 mV
within 2.23 ns (ss_hot, limit 2.4 ns), and the drawn DAC's largest step error
is 0.0005 LSB (ss_cold, limit 0.5 LSB). Their areas are 3157, 774 and
2128 um2. The trim DAC's planted layout fault `interleave_slip` fails its LVS,
the start-up fault `startup_device_off`, planted in the DAC's schematic and
layout alike, misses the start-up row, the logic fault `cal_fsm_done_not_reset`
misses the reset row, and the circuit fault `dac_unit_length` moves the DAC
step that the model takes to 2.08 uA, as they must.

At the crossing corners (the crossings run of commit ad4643b, doc/crossings.rst)
every row holds except the DAC step from the calibration sweeps at ff_hot,
0.385 uA against 0.4 uA, where the DAC's own step falls to 0.422 uA. It stands
in `signoff/pending`.

Over the 64 tt samples the signed offset before trim has a sigma of 1.24 uA
(-3.3 to +3.7 uA) and the SAR codes run from 9 to 24. The residual after trim
lies within -0.44 and +0.56 uA, centred on zero by the search's half step. Over
30 mismatch samples the DAC's own ends at the sense nodes run from -8.2 to
-7.1 uA and from +6.7 to +7.6 uA. Referred to the data lines the step is
0.497 uA at tt, against the DAC's own 0.475 uA at the sense nodes.

### Bench run times

Core-minutes of each bench in the same CI run, as the time from the first to
the last file of each run folder (`scripts/run_times.py`), with every core of
the machine busy. The plan's figures are estimates for one run.

| Bench | Runs | Core-minutes | Plan, one run |
|---|---|---|---|
| column | 5 | 35.8 | 4 min |
| access | 5 | 12.5 | 2 min |
| weak_cell | 5 | 19.6 | 3 min |
| calibration | 5 | 35.6 | 2 min |
| offset | 94 | 111.0 | 0.7 min |
| dac_threshold | 1 | 1.3 | |
| dac_codes | 30 | 1.4 | |
| dac_gating | 5 | 0.9 | |
| supply | 1 | 2.1 | 2 min |
| startup | 5 | 8.9 | |
| model | 5 | 12.7 | 3 min |
| logic | 1 | 0.9 | 1 min |
| flow | 1 | 1.5 | 4 min |
| noise | 2 | 0.1 | |
| faults startup_device_off, cal_fsm_done_not_reset and dac_unit_length | 13 | 12.2 | |
| sense_frontend, latch and dac_codes in the blocks' configurations | 29 | 3.3 | |

The whole CI run took 38.2 minutes on 8 cores and 262 CPU-minutes (the user
and system time of the run, which includes the build, pytest, DRC, LVS and
extraction), and its benches' spans add up to 260 core-minutes. That is over
the 30 minutes and 190 core-minutes that CI aims at, and on a machine of 2
cores at the same speed the run would take about 130 minutes, over CI's
120-minute stop. Most of the rise from the CI run of commit 33bc133 (24.9
minutes, 168 CPU-minutes) comes from the machine. On the machine of this run,
dac_threshold's search at tt took 67.5 s of CPU on commit 1134bea, before the
DAC's gate, and 69.9 s with it, where the CI run of commit 33bc133 gave that
bench 0.9 core-minutes (54 s). The machine's speed also moves from run to run.
A second CI run, on a fresh clone of commit a539186, whose circuits and benches
are those of daff6ed, took 45.3 minutes and 312 CPU-minutes, with every bench
about a sixth slower than in the run above, the logic bench in Icarus among
them. The gate adds its part in the benches that
switch SAE. Six offset samples at tt took 20.5 to 22.8 s for the calibration
run and 35.8 to 42.5 s for the search run before the gate, and 21.9 to 30.3 s
and 39.6 to 45.5 s with it, on the same machine in the same hour. No other
job shared the machine during the CI run. The extracted blocks hold more
devices than their schematics (the front end 92 against 21, the latch 65
against 50), because every drawn finger is a device of its own in the
extraction.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| WL[15:0] | input | word lines, active high |
| PRE_B | input | precharge of the selected pair and the data lines, active low |
| EQ_B | input | equalize of the selected pair and the data lines, active low |
| SEL[1:0] | input | column select, one-hot, active high; an unselected pair stays precharged |
| WE, DIN | input | write enable and write data |
| SAE | input | sense enable; switches the clamp branches and the trim DAC's outputs, and fires the latch's strobe |
| TRIM[4:0] | input | trim code, offset binary, 16 is zero |
| CAL_DONE | input | from cal_fsm; while it is low the DAC adds half a step toward SNB, so that the search ends on the code nearest balance |
| DOUT | output | read data, one when the cell holds one on its BL side; held until the next strobe |

| cal_fsm port | Direction | Function |
|---|---|---|
| CLK | input | 100 MHz |
| RST_N | input | power-up reset, active low; the search starts when it is released |
| DECISION | input | DOUT of the column |
| TRIM[4:0] | output | 10000 in reset, trial codes during the search, final code after it |
| CAL_DONE | output | low in reset, high once the code is final |

## Timing

A cycle is 10 ns. Times are from the cycle start at the macro's pins, and
every bench drives them through kit standard-cell buffers from 50 ps edges.

| Event | Time |
|---|---|
| CLK rises; cal_fsm samples DOUT and updates TRIM | 0 ns |
| PRE_B and EQ_B rise | 1.0 ns |
| SAE and WL rise together (a write raises WE and WL, and SAE stays low) | 1.5 ns |
| DOUT valid, worst corner | before 4.0 ns |
| SAE, WL and WE fall | 4.5 ns |
| PRE_B and EQ_B fall, CLK falls | 5.0 ns |

CLK must rise while SAE is low, so that TRIM settles before the comparison
starts. The benches leave 1.5 ns from CLK to SAE and about 6 ns from DOUT to
the next CLK. cal_fsm has no reset synchronizer, so RST_N must be released
away from a rising CLK edge (the benches release it 3 ns before one). A calibration comparison is a read cycle with every word line low
and column 0 selected. cal_fsm discards the first DECISION after reset, because
DOUT then holds the SR latch's power-up state, and clears the trial bit when
DECISION is one. The code is final after six clock edges and is held until the
next reset. RST_N must be released no sooner than 1 us after VDD reaches 99%
of its level, so that the bias lines and the DAC reference have settled.

## Design notes

The load reference current is set by a 680-square rppd resistor on a
diode-connected PMOS, and is mirrored to the loads (twelve times) and to the
replica branch at a quarter of the load current. The reference and the replica
run continuously, and kit MIM capacitors hold the load gate line VBP (about
1 pF) and VCLAMP (about 0.5 pF). SAE opens a PMOS switch in series with each
clamp source, so the load branches conduct only while SAE is high. The sinks
stay on, which holds the sense nodes at VSS between reads, and the data lines
settle from VDD in about 0.5 ns after the word line. The latch input pair is
32 um by 0.26 um, twice the minimum length, because the kit's length mismatch
is an absolute 2 nm that does not shrink with area and set most of the latch's
offset at minimum length.

The strobe is SAE delayed inside strongarm_latch by two pairs of long-channel
inverters and three sharpening stages. A third pair gave 3 mV more sense-node
difference at fs_cold, where the strobe comes first, but took 0.44 ns of the
access time at ss_hot and left the drawn column at 2.73 ns there.

The DAC has 31 code units, a fixed unit on SNB that makes code 16 the zero,
and a search unit that is on SNB while CAL_DONE is low and on VSS after it.
The code alone steers the units, through one PMOS pair for each bit, and the
steering holds through the whole cycle, so no steering gate moves with SAE.
The steered currents meet on two summed lines, one for each sense node, and
SAE switches both lines through one NMOS pair each: to the sense node while
SAE is high, to VSS while it is low. The units and their reference run on, the
sense nodes get leakage only between reads, and one pair of gates serves
every code, so their edges meet SN and SNB alike. The search unit moves every code half a step toward zero during calibration,
so the search ends on the code nearest balance instead of the last code that
reads zero, and the residual offset after trim is centred on zero. Each unit
is a 0.45 um by 3.3 um PMOS (1.5 um2), because units of a ninth of that area
gave the drawn DAC a step error of up to 1.06 LSB over 30 mismatch samples,
which let the search end several codes from balance.

The units have a reference of their own, because a VDD - V_SG reference loses
about half its current at 1.08 V and slow thresholds. It is a self-biased loop
in which a short-channel NMOS diode (high threshold) and a long-channel NMOS
(low threshold) share one gate, and the difference of their gate-source
voltages stands across a 596-square rppd resistor in the long device's source.
A PMOS mirror of four unit fingers closes the loop, and the units copy its gate
line. A start-up device pulls the gate line down while the loop sits at zero
current, and a skewed inverter turns it off once the diode conducts. The
resistor sets a step of 0.475 uA at the sense nodes at tt, which is 0.497 uA
referred to the data lines, where the rows set it (CI run of commit daff6ed).

### Real-number model

model/ holds a real-number SystemVerilog model of the column, one module for
each block. Its top, read_column_model, has the ports of the transistor column
less VDD and VSS, so that it and cal_fsm drop into a macro's testbench.
Currents are in uA, the sense-node difference (SN less SNB) in mV and times in
ns. Every parameter has a default, which is the model bench's figure at tt.

| Module | Behaviour |
|---|---|
| column_array_model | 32 cells; a write stores DIN in the cell whose word line and column are selected while WE is high, and a read passes the selected cell's current I_cell to the data lines once PRE_B and EQ_B are high, positive when the cell holds one on its BL side |
| trim_dac_model | I_dac = (code - 16) step, less half a step while CAL_DONE is low; zero while SAE is low |
| sense_frontend_model | zero while SAE is low; from t_settle after SAE and the word line rise, the difference approaches R_t (I_cell + k_dac I_dac + I_offset) with the time constant tau_sn |
| strongarm_latch_model | strobes t_strobe after SAE rises, decides on the sign of the difference plus its own offset, and moves DOUT t_0 + tau_regen ln(v_ref / \|dv\|) after the strobe, with v_ref at VDD; DOUT holds until the next strobe |

The model bench takes the parameters from block runs at its corner, through
the corner's models and the drawn blocks' extracted netlists, and then runs
the model in Icarus and the transistor column in ngspice on one sequence:
calibration with cal_fsm, writes of rows 0 and 15 in both columns, and five
reads, four of which move DOUT. Its figure is the model's worst access time
(WL 50% to DOUT) against the transistors' worst.

| Parameter | Block run |
|---|---|
| t_strobe, t_0, tau_regen, latch offset | the latch alone at +30, -30, +10 and -10 mV, its inputs at 0.16 V through 3.7 kOhm; the four delays fix a t_0 for each DOUT edge, one tau_regen and the offset, and the model takes the mean of the two t_0 |
| t_settle, tau_sn, R_t | the front end on the mux and precharge, with the DAC and the latch (held in reset) as its load, reading a test current from each side; a fit of the difference over the SAE window |
| k_dac, I_offset | a search of four comparisons a code for the test current at the data lines that flips DOUT at codes 0, 16 and 31, on the deck of the dac_threshold bench; k_dac makes the model's step at the data lines the flips' end-point step, and I_offset puts the model's flip at code 16 on theirs, the latch offset referred through the model's difference at its strobe |
| step | a DC sweep of every code, the sense nodes held at their level at the strobe |
| I_cell | an operating point of one cell holding zero, its bitlines at their levels at the strobe, counting the current that the cell's high side pushes into BLB |

The front end's test current is the cell's read current with both bitlines at
0.6 VDD, so R_t and tau_sn are those of a nominal read. The latch alone reads
up to about 4 mV of SN over SNB as zero, so its smaller difference is 10 mV and
not 3 mV. The drawn latch goes on integrating the sense nodes for a few
hundred ps after its strobe, while a read's difference and the DAC's, which
reach the sense nodes by different paths from the SAE edge, still grow.
No difference at the strobe instant weighs the DAC as the latch does, so k_dac
and I_offset come from flips with the latch deciding (Records, The DAC's
transfer). k_dac comes out at 0.96 to 1.08, and I_offset, which also carries
the latch offset's referral, at 0.46 to 1.08 uA (the model bench at the five
corners in the CI run of commit daff6ed).

In the model bench at each of the five corners, in the CI run of commit
daff6ed, the model's worst access time was within 0.9 to 1.6% of the
transistors' (1.335 against 1.351 ns at tt, 2.170 against 2.206 ns at ss_hot,
1.075 against 1.087 ns at fs_cold), and each corner took 140 to 160 s of CPU
time, 91 to 104 s of it in the transistor run and 31 to 43 s in the flip
search. The transistors' reads of one are faster than their reads of zero, as
the latch's own edges are, and the model's single t_0 falls between them. The
model's SAR code equalled the transistors' at ss_cold, ss_hot, sf_cold and
fs_cold, and was one below at tt (17 against 18). The model's step at the data
lines (dac_referred_step_ua) is 0.493 uA at tt, against 0.497 uA from
dac_threshold, and 0.449 to 0.553 uA over the corners. The DAC step that the
model takes at the sense nodes, 0.475 uA at tt, is held to 0.4 to 0.6 uA by the
project's own row model_dac_step, and the planted fault `dac_unit_length`,
which makes the DAC's units 0.6 um long in the schematic and the layout while
the reference fingers stay 3.3 um long, moves it to 2.08 uA. The flip search widens with the swept
step, so the bench still runs to its figures under that fault.

## Layout

The three analog blocks are drawn by one KLayout script each
(scripts/layout/NAME.py) on the kit's PCells, and each has a configuration of
kind analog of its own (signoff/NAME.toml), which requires zero DRC errors in
the kit's deck, an LVS match and one row on the block alone at every corner.

| Block | Matching | Own row |
|---|---|---|
| sense_frontend | loads, clamps and sinks each in one interdigitated, common-centroid row with their replica devices and dummies; VBP and VCLAMP MIMs beside their rows; DL/DLB and SN/SNB tracks shielded alike | sense-node difference at the latch strobe for a 9 uA read, at least 15 mV |
| strongarm_latch | input pair in two rows of ABBA fingers with dummies; cross-coupled pairs, reset devices and isolation inverters mirrored about the axis | SAE to the right DOUT for 30 mV of either sign, at most 2.4 ns |
| trim_dac | one column of unit and reference fingers, mirrored so that every bit's units and the reference share the column's centroid; dummies at both ends | largest step error against the end-point step, at most 0.5 LSB |

The column's configuration names the three drawn blocks with
`parasitics = "c"`, so every bench of the column simulates them extracted, and
the schematic cells (bitcell, precharge, write driver, mux) keep their
estimated wire loads. Each pair of wires between blocks (DL and DLB, SN and
SNB) is estimated at the longer of its two lengths, as routed to match.
The wires between the drawn blocks are estimated from their port labels
(build/gds/NAME.ports.json, written by scripts/layout_ports.py) in a floor
plan with the front end under the mux and the DAC and the latch side by side
below it. The planted layout fault `interleave_slip` ties one unit of bit 4 to
bit 3's drain line in the trim DAC's interleave table, and LVS of the drawn
DAC must catch it. The plots in doc/layout/ are written by
scripts/plot_layout.py (`make plots`) from the built layouts.

The specification also asks for a script of the project's own that measures
LU.b and the wide-line spacing. It is not written, because `signoff run` runs
the kit's DRC deck on every drawn block, whose front-end part checks LU.b and
whose metal part checks the wide-line spacing (M1.e and the like), and the
project writes no check that signoff makes.

## Benches

Every bench drives the column through kit standard-cell buffers from 50 ps
edges on a separate bench supply, and DOUT drives a kit inverter. The control
waveforms of every bench come from one cycle definition in
`measure.stimulus`. Benches share no results.

| Bench | Runs | What it shows |
|---|---|---|
| column | one run with cal_fsm in d_cosim | calibration, then every cell written and read once in a checkerboard, with 1 us of idle time before the second read; every read after the first expects the complement of the read before |
| access | one run with cal_fsm in d_cosim | calibration, then reads of rows 0 and 15 in both columns and both states; access time, bitline swing, headroom and bias-line figures at the strobe |
| calibration | a SAR run with cal_fsm in d_cosim, and a sweep run of every code with TRIM from the bench | two searches from reset, with +5 and then -5 uA of test current at the data lines, against the exhaustive sweep at the same currents |
| weak_cell | a calibration run with cal_fsm, then one run a row | each of the 16 cells read with its access and pull-down devices 3 sigma weak and every other cell holding the complement, at the corner's SAR code |
| offset | a calibration run with cal_fsm, then one search run a mismatch sample | the amplifier, DAC and latch on the mux and the bitline capacitance; the test current that flips DOUT at the SAR's code (residual), at code 16 (raw), and for the first comparison after 1 us of idle time, each to 1/8 uA |
| dac_threshold | one search run | the test current at the data lines that flips DOUT at codes 0, 16 and 31, to 0.01 uA; the DAC's step and ends referred to the data lines |
| dac_codes | two DC sweeps | the DAC alone, its outputs held at 0.2 V: the current of every code after calibration and with CAL_DONE low; step, ends, DNL and INL, also over 30 mismatch samples |
| supply | one run with cal_fsm in d_cosim | average VDD current over ten back-to-back reads at 100 MHz |
| dac_gating | one run | the whole column idle, 30 ns with SAE, PRE_B and EQ_B low, then 30 ns with them high, the DAC's outputs split from the sense nodes by 0 V sources (benches/include/read_column_dac_probe.spice): the DAC's current into SN and SNB at the end of each phase |
| startup | one run | the bias lines and the DAC reference from a 10 us and a 100 ns supply ramp and from the reference's zero-current state |
| logic | two Icarus runs, no corner | cal_fsm reset and released with CLK running and DECISION unknown: the TRIM and CAL_DONE bits that are unknown (x or z) at 17 points in and after reset (logic/tb/cal_fsm_reset_tb.sv); then cal_fsm on the real-number model at its tt parameters (logic/tb/cal_fsm_model_tb.sv): searches at amplifier offsets from -15 to +15 uA in 0.1 uA steps and at -50 and +50 uA, each against the model's exhaustive best code, and a reset at each of the first eight edges of a search; the failed checks |
| flow | one run of the kit's ORFS flow, no corner (flow/run.sh) | cal_fsm synthesized, placed and routed on sg13g2_stdcell at 100 MHz: worst setup and hold slack at the slow and fast Liberty corners, and the violations left after detailed routing |
| sense_frontend | one run (signoff/sense_frontend.toml) | the front end alone on the mux and precharge, with the DAC and the latch as its load: the sense-node difference at the latch's strobe for a 9 uA read from each data line |
| latch | one run (signoff/strongarm_latch.toml) | the latch alone, its inputs at 0.16 V through 3.7 kOhm and 30 mV apart: SAE to DOUT for both signs |
| model | a latch run, a front-end run, a DAC sweep, a flip search at codes 0, 16 and 31 and two cell operating points, then a short access run with cal_fsm in d_cosim and the model with cal_fsm in Icarus | the real-number model's parameters at the corner, then its worst access time against the transistors' on one calibration, write and read sequence (see Real-number model) |

Any XSPICE element (d_cosim or a single bridge) roughly doubles the time
points that ngspice takes in every cycle, so the logic runs only in the runs
where it acts. In the offset bench's search run a bench-side controller of
behavioural sources and a capacitor steps the test current after each
comparison from the DOUT that it read, and every threshold is then measured
from the currents applied and the decisions. Both runs of a sample expand the
same devices in the same order, so they draw the same mismatch, and the bench
fails when their operating points differ by more than 1 uV.

The logic bench's model testbench drives the comparison cycle of the timing
table, with every word line low and column 0 selected. For each offset it first
evaluates the model at every code with CAL_DONE high while cal_fsm is held in
reset, the testbench itself driving the model's TRIM and CAL_DONE. The
exhaustive best is the code whose latch input at the strobe is nearest zero.
The search that follows must end within one code of it, and on exactly 0 or 31
where every code reads the same way. CAL_DONE must rise once, within 20 cycles
of RST_N's release, and stay high, and TRIM must hold while the offset is then
set to +50 and to -50 uA for five cycles each. The DOUT that cal_fsm sees at
the first edge after the release is set to the wrong side by a far offset in
the release cycle, because cal_fsm must drop it. RST_N falls in the middle of
the cycle after one to eight clock edges of a search at +5 or -5 uA (the search
ends on the sixth). TRIM must then read 10000 and CAL_DONE low, 0.5 ns later
and again after the next clock edge, and the new search, at the offset of the
other sign, must pass the checks of a search. Every failed check is printed on
a line of its own.

The dac_threshold bench uses the offset bench's controller, and the DAC's own
run (dac_codes) is also the drawn DAC's row bench. `make crossings` runs
startup, calibration, access, weak_cell and the three block benches once at
corners between and beyond the locked ones (crossings/crossings.toml);
doc/crossings.rst records its results.

The simulator runs at reltol 1e-3. The calibration decks run at 3e-4, because
decisions within a few tens of nA of balance came out of code order at 1e-3,
and the offset search run at trtol 2, because at the default its residual
came out up to 3 uA from a run at trtol 2 and reltol 1e-4.

The flow constrains cal_fsm from the timing table. DECISION arrives 4.0 ns
after CLK, RST_N 7.0 ns after it, and TRIM and CAL_DONE are required 1.5 ns
after it (an output delay of 8.5 ns), so that TRIM settles before SAE rises.
The port delays are set against the ideal clock. Both corners carry a 5%
derate on cell and net delays, and the routed wire capacitance is scaled by
1.12 at the slow corner and 0.88 at the fast one, because the kit's extraction
rules hold one nominal model. The core is filled to 15%, because the platform's
TopMetal power straps do not fit the narrower core that 30% gives. The flow
runs into build/flow/ from `clean_all` on one thread.

## Getting started

The project needs these tools on PATH: ngspice 45 with OSDI, Icarus Verilog
13, KLayout 0.30 (the layouts and their plots), Magic and Netgen (which
`signoff` runs for extraction and LVS), OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME` (the flow of cal_fsm), GNU make, Python 3.10 or newer (numpy, scipy and pytest are installed by
the Makefile into build/venv), the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command that judges every figure of the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item stands in `signoff/pending` with its reason.

On a fresh clone, with those tools installed:

    make column     # builds everything, then calibrates, writes and reads the whole column at typical
    make model      # the real-number model against the transistors at typical
    make test       # pytest, then signoff run on every configuration in signoff/
    make layout     # the three drawn blocks, into build/gds/
    make plots      # the layout plots in doc/layout/
    make crossings  # the crossing corners, recorded in doc/crossings.rst (about 14 minutes on 6 cores)
    make records    # the model's calibration sweep, DAC transfer and trim yield, recorded in doc/records.rst (about 9 minutes on 2 cores)
    make reset      # the reset test and the model testbench of cal_fsm in Icarus
    make flow       # cal_fsm through the ORFS flow for ihp-sg13g2, with its slack and routing figures
    make noise      # the comparator's noise estimate at tt and ss_hot (doc/noise.rst)
    make datasheet RUN_NAME=COMMIT   # the datasheet's plots and tables from a finished sign-off run

`make column` took 4.6 minutes on a fresh clone of commit c4fa34d, the build
included. `.ci/run` installs the system packages, builds from source and runs
`make test`, which takes about 25 minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; read_column.spice is generated by scripts/make_read_column.py |
| logic/ | cal_fsm.sv, the SAR calibration logic, and its reset and model testbenches in logic/tb/ |
| model/ | the real-number SystemVerilog model, read_column_model and one module a block |
| flow/ | the ORFS configuration, constraints and corner timing script of cal_fsm, and run.sh, which runs them |
| benches/ | ngspice decks, the command benches (calibration.py, weak_cell.py, offset.py, dac_threshold.py, model.py, records.py, and logic.py, which runs the reset test and the model testbench) and their shared includes; benches/stimulus/ and benches/include/loads.spice are generated by scripts/make_stimulus.py and scripts/make_loads.py |
| measure/ | Python measurements: waveform reading, crossings, bit checks, sweep analysis, thresholds from search decisions, bench stimulus, wire-load estimates, the model's parameters, access times and records, the reports of the logic testbenches and the flow |
| scripts/ | generators of the top-level netlist, the bench stimulus and the block benches' wire loads; scripts/layout/ holds the layout scripts, with the port and plot scripts beside them; run_times.py adds up the core-minutes of a sign-off run, plot_records.py draws the records' DAC transfer in KLayout, and plot_datasheet.py and datasheet_table.py write the datasheet's plots and tables from a sign-off run |
| tests/ | pytest cases; tests/cases/ holds inputs the project wrote itself, and tests/faults/ the patches that plant deliberate faults for `signoff run` |
| signoff/ | the sign-off configurations (the column, and the three drawn blocks), their locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| records/ | the configuration of the model's records at the five corners, which CI does not run |
| doc/ | design review, design failures, crossings, the model's records, the layout plots (doc/layout/, generated) and the records' plot (doc/records/, generated) |
