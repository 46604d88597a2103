* TRIM from the calibration logic, or from the bench's code while trim_sel is high
xdrv_trim_sel trim_sel src_trim_sel vddb 0 sg13g2_buf_1
xdrv_code4 code4 src_trim4 vddb 0 sg13g2_buf_1
xdrv_code3 code3 src_trim3 vddb 0 sg13g2_buf_1
xdrv_code2 code2 src_trim2 vddb 0 sg13g2_buf_1
xdrv_code1 code1 src_trim1 vddb 0 sg13g2_buf_1
xdrv_code0 code0 src_trim0 vddb 0 sg13g2_buf_1
xmux_trim4 trim4 fsm_trim4 code4 trim_sel vddb 0 sg13g2_mux2_1
xmux_trim3 trim3 fsm_trim3 code3 trim_sel vddb 0 sg13g2_mux2_1
xmux_trim2 trim2 fsm_trim2 code2 trim_sel vddb 0 sg13g2_mux2_1
xmux_trim1 trim1 fsm_trim1 code1 trim_sel vddb 0 sg13g2_mux2_1
xmux_trim0 trim0 fsm_trim0 code0 trim_sel vddb 0 sg13g2_mux2_1

* the bench's own code is a code after calibration
xor_cal_done column_cal_done cal_done trim_sel vddb 0 sg13g2_or2_1

* calibration logic; DECISION is DOUT
xcal clk rst_n dout fsm_trim4 fsm_trim3 fsm_trim2 fsm_trim1 fsm_trim0 cal_done vddb 0 cal_fsm_cosim vdd={vdd}
