startup: bias lines and the DAC reference from two supply ramps and from zero current

* amplifier and DAC with the latch on the sense nodes, held idle by kit
* drivers on the bench supply: precharge and equalize on, SAE low, TRIM 10000,
* CAL_DONE high
.subckt bias_under_test vdd vddb
vsrc_low src_low 0 0
xdrv_pre_b pre_b src_low vddb 0 sg13g2_buf_4
xdrv_eq_b eq_b src_low vddb 0 sg13g2_buf_4
xdrv_sae sae src_low vddb 0 sg13g2_buf_4
xdrv_trim4 trim4 vddb vddb 0 sg13g2_buf_1
xdrv_trim3 trim3 src_low vddb 0 sg13g2_buf_1
xdrv_trim2 trim2 src_low vddb 0 sg13g2_buf_1
xdrv_trim1 trim1 src_low vddb 0 sg13g2_buf_1
xdrv_trim0 trim0 src_low vddb 0 sg13g2_buf_1
xdrv_cal_done cal_done vddb vddb 0 sg13g2_buf_1
xfe dl dlb sn snb sae pre_b eq_b vbp vdd 0 sense_frontend
xdac sn snb sae trim4 trim3 trim2 trim1 trim0 cal_done vdd 0 trim_dac
xsa sn snb sae dout vdd 0 strongarm_latch
xload dout_b dout vddb 0 sg13g2_inv_1
.ends bias_under_test

* the ramps time the bias lines from VDD valid; the third copy starts at full
* VDD with the DAC reference held at zero current until t = 0, the state that
* its start-up device must leave, because neither ramp reaches that state
.param slow=10u fast=100n settle=20u
vdd_slow vdd_slow 0 pwl(0 0 {slow} {vdd})
vdd_fast vdd_fast 0 pwl(0 0 {fast} {vdd})
vdd_zero vdd_zero 0 {vdd}
xslow vdd_slow vdd_slow bias_under_test
xfast vdd_fast vdd_fast bias_under_test
xzero vdd_zero vdd_zero bias_under_test
.ic v(xzero.xdac.vbd)={vdd} v(xzero.xdac.vbn)=0 v(xzero.xdac.start)=0

* with the start-up device off, the fast ramp at ss_cold stopped on a time step
* too small at 56 ns in a kit buffer at reltol 1e-3; 3e-4 runs through
.option reltol=3e-4
.tran 5n {slow+settle}
.control
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd_slow) v(xslow.vbp) v(xslow.xfe.vclamp) v(xslow.xdac.vbd) v(vdd_fast) v(xfast.vbp) v(xfast.xfe.vclamp) v(xfast.xdac.vbd) v(vdd_zero) v(xzero.vbp) v(xzero.xfe.vclamp) v(xzero.xdac.vbd)
.endc
.end
