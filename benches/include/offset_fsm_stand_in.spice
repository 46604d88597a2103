* cal_fsm_cosim without the logic, for the offset bench's search run: the
* same name, ports and six kit buffers, in the same order, as
* cal_fsm_cosim.spice, so that the search deck expands the same device
* instances as the calibration deck and draws the same mismatch; the buffer
* inputs sit at VSSB in place of the XSPICE bridges, and the bench selects
* its own code through trim_sel, so TRIM never comes from here

.subckt cal_fsm_cosim CLK RST_N DECISION TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_DONE VDDB VSSB vdd=1.2

* inputs at VSSB in place of the digital outputs
v_trim4 trim4_a VSSB 0
v_trim3 trim3_a VSSB 0
v_trim2 trim2_a VSSB 0
v_trim1 trim1_a VSSB 0
v_trim0 trim0_a VSSB 0
v_done  done_a  VSSB 0

* kit buffers on the bench supply, as in cal_fsm_cosim.spice
xbuffer_trim4 TRIM4    trim4_a VDDB VSSB sg13g2_buf_1
xbuffer_trim3 TRIM3    trim3_a VDDB VSSB sg13g2_buf_1
xbuffer_trim2 TRIM2    trim2_a VDDB VSSB sg13g2_buf_1
xbuffer_trim1 TRIM1    trim1_a VDDB VSSB sg13g2_buf_1
xbuffer_trim0 TRIM0    trim0_a VDDB VSSB sg13g2_buf_1
xbuffer_done  CAL_DONE done_a  VDDB VSSB sg13g2_buf_1

.ends cal_fsm_cosim
