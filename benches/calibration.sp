calibration: SAR search against an exhaustive sweep, with a known data-line current
.model cal_fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_fsm.vvp"] delay=10p
.include $ROOT/benches/include/cal_fsm_cosim.spice
.include $ROOT/benches/stimulus/calibration.spice
.include $ROOT/benches/include/column_drivers.spice
.include $ROOT/benches/include/trim_from_logic.spice
.include $ROOT/circuits/read_column.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

xdut vdd 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b eq_b sel0 sel1 we din sae trim4 trim3 trim2 trim1 trim0 dout read_column

* test current in the word-line window of every cycle: drawn from DLB in the
* first search (reads as a one), from DL in the second
.param itest=5u block=400n
i_test_dlb xdut.dlb 0 pulse(0 {itest} 1.5n 50p 50p 2.95n 10n)
i_test_dlb_end xdut.dlb 0 pulse(0 {-itest} {block+1.5n} 50p 50p 2.95n 10n)
i_test_dl xdut.dl 0 pulse(0 {itest} {block+1.5n} 50p 50p 2.95n 10n)

* the SR latch starts low; the second search starts from the one that the sweep leaves
.ic v(xdut.xsa.q)=0 v(xdut.xsa.qb)={vdd}

.tran 200p {stimulus_stop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(dout) v(clk) v(rst_n) v(cal_done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
