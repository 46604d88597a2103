calibration: SAR search against an exhaustive sweep, with a known data-line current
.model cal_fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_fsm.vvp"]
.include $ROOT/benches/include/cal_fsm_cosim.spice
.include $ROOT/benches/stimulus/calibration.spice
.include $ROOT/benches/include/column_drivers.spice
.include $ROOT/benches/include/trim_from_logic.spice
.include $ROOT/circuits/read_column.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

xdut vdd 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b eq_b sel0 sel1 we din sae trim4 trim3 trim2 trim1 trim0 dout read_column

* test current while the word line would be high: positive draws from DLB and reads as a one
.param itest=0 sr_start=0
i_test_dlb xdut.dlb 0 pulse(0 {max(itest, 0)} 1.5n 50p 50p 2.95n 10n)
i_test_dl xdut.dl 0 pulse(0 {max(-itest, 0)} 1.5n 50p 50p 2.95n 10n)

* power-up state of the SR latch
.ic v(xdut.xsa.q)={vdd*sr_start} v(xdut.xsa.qb)={vdd*(1-sr_start)}

.tran 50p {stimulus_stop}
.control
set wr_singlescale
set wr_vecnames
let case = 0
foreach setting "0 0" "0 1" "5u 0" "-5u 1"
  ...
end
.endc
.end
