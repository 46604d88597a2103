supply: back-to-back reads at 100 MHz after calibration, average column current
.model cal_fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_fsm.vvp"] delay=10p
.include $ROOT/benches/include/cal_fsm_cosim.spice
.include $ROOT/benches/stimulus/supply.spice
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
wrdata supply.txt v(dout) i(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
