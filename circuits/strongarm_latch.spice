.subckt strongarm_latch_delay_pair in out VDD VSS
xp1 mid in  VDD VDD sg13_lv_pmos w=0.3u  l=0.5u ng=1  $ long channel sets the stage delay
xn1 mid in  VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1  $ minimum width, half the pmos for even edges
xp2 out mid VDD VDD sg13_lv_pmos w=0.3u  l=0.5u ng=1  $ as xp1
xn2 out mid VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1  $ as xn1
.ends strongarm_latch_delay_pair

.subckt strongarm_latch SN SNB SAE DOUT VDD VSS

* strobe delay
* each pair adds about 0.22 ns at tt and 0.44 ns at ss_hot, so the strobe is moved by adding
* or removing pairs. Two pairs leave fs_cold 17 mV of sense-node difference at the strobe,
* where a third took 0.44 ns of the access time at ss_hot for 3 mV more there.
xdelay1 SAE    delay1 VDD VSS strongarm_latch_delay_pair
xdelay2 delay1 delay2 VDD VSS strongarm_latch_delay_pair
xsharp1p sharp1   delay2 VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ restores a fast edge after the slow chain
xsharp1n sharp1   delay2 VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ as xsharp1p
xsharp2p sharp2   sharp1 VDD VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ fan-out of about three
xsharp2n sharp2   sharp1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1  $ as xsharp2p
xstrobep strobe_b sharp2 VDD VDD sg13_lv_pmos w=2u    l=0.13u ng=1  $ drives the tail gate and five reset gates
xstroben strobe_b sharp2 VSS VSS sg13_lv_nmos w=1u    l=0.13u ng=1  $ fast falling edge fires the tail

* latch
xtail tail  strobe_b VDD   VDD sg13_lv_pmos w=2.5u l=0.13u ng=2  $ limits the pair overdrive, which raises the gain ahead of xcp
xin1  node1 SN       tail  VDD sg13_lv_pmos w=32u  l=0.26u ng=8  $ the kit's 2 nm length term swamps vt at 0.13 um, so double length, 8.3 um2
xin2  node2 SNB      tail  VDD sg13_lv_pmos w=32u  l=0.26u ng=8  $ as xin1
xcp1  out1  out2     node1 VDD sg13_lv_pmos w=3u   l=0.13u ng=1  $ its vt mismatch reaches the input nearly undivided
xcp2  out2  out1     node2 VDD sg13_lv_pmos w=3u   l=0.13u ng=1  $ as xcp1
xcn1  out1  out2     VSS   VSS sg13_lv_nmos w=2u   l=0.2u  ng=1  $ 0.4 um2 for matching, lower vt than minimum length
xcn2  out2  out1     VSS   VSS sg13_lv_nmos w=2u   l=0.2u  ng=1  $ as xcn1

* reset low while the strobe is low
xreset1 node1 strobe_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ small load, clears within the reset phase
xreset2 node2 strobe_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xreset1
xreset3 out1  strobe_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xreset1
xreset4 out2  strobe_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xreset1
* the tail is reset too, because a floating tail keeps decaying through the
* input pair long after a strobe, and its start voltage moves the offset
xreset5 tail  strobe_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xreset1

* output isolation
* out1 and out2 drive only these inverters, whose outputs start high in every cycle.
* a gate load that depends on the held state would give the latch hysteresis.
xiso1p out1_b out1 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1  $ small load on out1
xiso1n out1_b out1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xiso1p
xiso2p out2_b out2 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1  $ as xiso1p
xiso2n out2_b out2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xiso1p

* sr latch, q = nand(out2_b, qb) and qb = nand(out1_b, q)
xq1  q        out2_b VDD      VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ sets q as soon as out2 wins
xq2  q        qb     VDD      VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ hold only
xq3  q        out2_b q_stack  VSS sg13_lv_nmos w=1u   l=0.13u ng=1  $ series pair
xq4  q_stack  qb     VSS      VSS sg13_lv_nmos w=1u   l=0.13u ng=1  $ as xq3
xqb1 qb       out1_b VDD      VDD sg13_lv_pmos w=1.2u l=0.13u ng=1  $ as xq1
xqb2 qb       q      VDD      VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as xq2
xqb3 qb       out1_b qb_stack VSS sg13_lv_nmos w=1u   l=0.13u ng=1  $ as xq3
xqb4 qb_stack q      VSS      VSS sg13_lv_nmos w=1u   l=0.13u ng=1  $ as xq3

* output driver
* DOUT is a second nand of out2_b and qb, so a one reaches DOUT two gates after out2
xout1 DOUT      out2_b VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ng=1  $ inverter load and wiring
xout2 DOUT      qb     VDD       VDD sg13_lv_pmos w=0.8u l=0.13u ng=1  $ as xout1
xout3 DOUT      out2_b out_stack VSS sg13_lv_nmos w=1u   l=0.13u ng=1  $ as xout1
xout4 out_stack qb     VSS       VSS sg13_lv_nmos w=1u   l=0.13u ng=1  $ as xout1

* copy of the output driver on out1_b and q, for equal loads
xdummy1 dummy       out1_b VDD         VDD sg13_lv_pmos w=0.8u l=0.13u ng=1  $ as xout1
xdummy2 dummy       q      VDD         VDD sg13_lv_pmos w=0.8u l=0.13u ng=1  $ as xout1
xdummy3 dummy       out1_b dummy_stack VSS sg13_lv_nmos w=1u   l=0.13u ng=1  $ as xout1
xdummy4 dummy_stack q      VSS         VSS sg13_lv_nmos w=1u   l=0.13u ng=1  $ as xout1

.ends strongarm_latch
