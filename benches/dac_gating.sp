dac_gating: current that the trim DAC drives into SN and SNB, with SAE low and with SAE high
.include $ROOT/benches/include/column_drivers.spice
.include $ROOT/benches/include/trim_fixed.spice
.include $ROOT/benches/include/read_column_dac_probe.spice

* the whole column, idle: every word line low, column 0 selected, no write,
* TRIM 10000 and CAL_DONE high; each phase holds its inputs for 30 ns, and the
* figures are the last point of each phase
* 0 to 30 ns: precharge, SAE, PRE_B and EQ_B low
* 30 to 60 ns: sense, SAE, PRE_B and EQ_B high
.param phase=30n edge=50p
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsrc_clk src_clk 0 0
vsrc_rst_n src_rst_n 0 {vdd}
vsrc_wl0 src_wl0 0 0
vsrc_wl1 src_wl1 0 0
vsrc_wl2 src_wl2 0 0
vsrc_wl3 src_wl3 0 0
vsrc_wl4 src_wl4 0 0
vsrc_wl5 src_wl5 0 0
vsrc_wl6 src_wl6 0 0
vsrc_wl7 src_wl7 0 0
vsrc_wl8 src_wl8 0 0
vsrc_wl9 src_wl9 0 0
vsrc_wl10 src_wl10 0 0
vsrc_wl11 src_wl11 0 0
vsrc_wl12 src_wl12 0 0
vsrc_wl13 src_wl13 0 0
vsrc_wl14 src_wl14 0 0
vsrc_wl15 src_wl15 0 0
vsrc_pre_b src_pre_b 0 pwl(0 0 {phase} 0 {phase+edge} {vdd})
vsrc_eq_b src_eq_b 0 pwl(0 0 {phase} 0 {phase+edge} {vdd})
vsrc_sae src_sae 0 pwl(0 0 {phase} 0 {phase+edge} {vdd})
vsrc_sel0 src_sel0 0 {vdd}
vsrc_sel1 src_sel1 0 0
vsrc_we src_we 0 0
vsrc_din src_din 0 0
vsrc_trim4 src_trim4 0 {vdd}
vsrc_trim3 src_trim3 0 0
vsrc_trim2 src_trim2 0 0
vsrc_trim1 src_trim1 0 0
vsrc_trim0 src_trim0 0 0

xdut vdd 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b eq_b sel0 sel1 we din sae trim4 trim3 trim2 trim1 trim0 column_cal_done dout read_column_dac_probe

* the cells hold a checkerboard
.ic v(xdut.xcell_c0_r0.q)=0 v(xdut.xcell_c0_r0.qb)={vdd}
.ic v(xdut.xcell_c0_r1.q)={vdd} v(xdut.xcell_c0_r1.qb)=0
.ic v(xdut.xcell_c0_r2.q)=0 v(xdut.xcell_c0_r2.qb)={vdd}
.ic v(xdut.xcell_c0_r3.q)={vdd} v(xdut.xcell_c0_r3.qb)=0
.ic v(xdut.xcell_c0_r4.q)=0 v(xdut.xcell_c0_r4.qb)={vdd}
.ic v(xdut.xcell_c0_r5.q)={vdd} v(xdut.xcell_c0_r5.qb)=0
.ic v(xdut.xcell_c0_r6.q)=0 v(xdut.xcell_c0_r6.qb)={vdd}
.ic v(xdut.xcell_c0_r7.q)={vdd} v(xdut.xcell_c0_r7.qb)=0
.ic v(xdut.xcell_c0_r8.q)=0 v(xdut.xcell_c0_r8.qb)={vdd}
.ic v(xdut.xcell_c0_r9.q)={vdd} v(xdut.xcell_c0_r9.qb)=0
.ic v(xdut.xcell_c0_r10.q)=0 v(xdut.xcell_c0_r10.qb)={vdd}
.ic v(xdut.xcell_c0_r11.q)={vdd} v(xdut.xcell_c0_r11.qb)=0
.ic v(xdut.xcell_c0_r12.q)=0 v(xdut.xcell_c0_r12.qb)={vdd}
.ic v(xdut.xcell_c0_r13.q)={vdd} v(xdut.xcell_c0_r13.qb)=0
.ic v(xdut.xcell_c0_r14.q)=0 v(xdut.xcell_c0_r14.qb)={vdd}
.ic v(xdut.xcell_c0_r15.q)={vdd} v(xdut.xcell_c0_r15.qb)=0
.ic v(xdut.xcell_c1_r0.q)={vdd} v(xdut.xcell_c1_r0.qb)=0
.ic v(xdut.xcell_c1_r1.q)=0 v(xdut.xcell_c1_r1.qb)={vdd}
.ic v(xdut.xcell_c1_r2.q)={vdd} v(xdut.xcell_c1_r2.qb)=0
.ic v(xdut.xcell_c1_r3.q)=0 v(xdut.xcell_c1_r3.qb)={vdd}
.ic v(xdut.xcell_c1_r4.q)={vdd} v(xdut.xcell_c1_r4.qb)=0
.ic v(xdut.xcell_c1_r5.q)=0 v(xdut.xcell_c1_r5.qb)={vdd}
.ic v(xdut.xcell_c1_r6.q)={vdd} v(xdut.xcell_c1_r6.qb)=0
.ic v(xdut.xcell_c1_r7.q)=0 v(xdut.xcell_c1_r7.qb)={vdd}
.ic v(xdut.xcell_c1_r8.q)={vdd} v(xdut.xcell_c1_r8.qb)=0
.ic v(xdut.xcell_c1_r9.q)=0 v(xdut.xcell_c1_r9.qb)={vdd}
.ic v(xdut.xcell_c1_r10.q)={vdd} v(xdut.xcell_c1_r10.qb)=0
.ic v(xdut.xcell_c1_r11.q)=0 v(xdut.xcell_c1_r11.qb)={vdd}
.ic v(xdut.xcell_c1_r12.q)={vdd} v(xdut.xcell_c1_r12.qb)=0
.ic v(xdut.xcell_c1_r13.q)=0 v(xdut.xcell_c1_r13.qb)={vdd}
.ic v(xdut.xcell_c1_r14.q)={vdd} v(xdut.xcell_c1_r14.qb)=0
.ic v(xdut.xcell_c1_r15.q)=0 v(xdut.xcell_c1_r15.qb)={vdd}

.tran 100p {2*phase}
.control
run
set wr_singlescale
set wr_vecnames
wrdata dac_gating.txt i(v.xdut.vprobe_sn) i(v.xdut.vprobe_snb) v(xdut.sn) v(xdut.snb) v(sae) v(pre_b)
.endc
.end
