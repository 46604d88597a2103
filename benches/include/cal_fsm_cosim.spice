* the deck must carry the model line itself, since signoff fills in $ROOT only in
* the deck's own text, and must include the kit's sg13g2_stdcell.spice:
* .model cal_fsm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_fsm.vvp"] delay=10p
* without delay, d_cosim holds its outputs back by 1 ns, which moves TRIM to within
* 0.4 ns of SAE

.subckt cal_fsm_cosim CLK RST_N DECISION TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_DONE VDDB VSSB vdd=1.2

* inputs
ain_clk      [%vd(CLK VSSB)]      [clk_d]      cal_fsm_input
ain_reset    [%vd(RST_N VSSB)]    [reset_n_d]  cal_fsm_input
ain_decision [%vd(DECISION VSSB)] [decision_d] cal_fsm_input
.model cal_fsm_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ivlng maps the inputs in port order, then TRIM from bit 4 down, then CAL_DONE
acal [clk_d reset_n_d decision_d] [trim4_d trim3_d trim2_d trim1_d trim0_d done_d] cal_fsm_logic

* outputs
aout_trim4 [trim4_d] [trim4_a] cal_fsm_output
aout_trim3 [trim3_d] [trim3_a] cal_fsm_output
aout_trim2 [trim2_d] [trim2_a] cal_fsm_output
aout_trim1 [trim1_d] [trim1_a] cal_fsm_output
aout_trim0 [trim0_d] [trim0_a] cal_fsm_output
aout_done  [done_d]  [done_a]  cal_fsm_output
.model cal_fsm_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* kit buffers on the bench supply give every output a real drive
xbuffer_trim4 TRIM4    trim4_a VDDB VSSB sg13g2_buf_1
xbuffer_trim3 TRIM3    trim3_a VDDB VSSB sg13g2_buf_1
xbuffer_trim2 TRIM2    trim2_a VDDB VSSB sg13g2_buf_1
xbuffer_trim1 TRIM1    trim1_a VDDB VSSB sg13g2_buf_1
xbuffer_trim0 TRIM0    trim0_a VDDB VSSB sg13g2_buf_1
xbuffer_done  CAL_DONE done_a  VDDB VSSB sg13g2_buf_1

.ends cal_fsm_cosim
