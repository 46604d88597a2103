access: calibration, then reads of both states on the nearest and farthest rows
.model cal_fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_fsm.vvp"] delay=10p
.include $ROOT/benches/include/cal_fsm_cosim.spice
.include $ROOT/benches/stimulus/access.spice
.include $ROOT/benches/include/column_drivers.spice
.include $ROOT/benches/include/trim_from_logic.spice
.include $ROOT/circuits/read_column.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

xdut vdd 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b eq_b sel0 sel1 we din sae trim4 trim3 trim2 trim1 trim0 column_cal_done dout read_column

.tran 200p {stimulus_stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata access.txt v(dout) v(sae) v(wl0) v(wl15) v(xdut.xsa.strobe_b)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.dl) v(xdut.dlb)
+ v(xdut.sn) v(xdut.snb) v(xdut.vbp) v(xdut.xfe.vclamp) v(xdut.xfe.cs) v(xdut.xfe.csb)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cal_done)
.endc
.end
