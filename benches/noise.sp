noise: output noise of SN less SNB and the transimpedance from DLB, with the front end held as at the strobe
.include $ROOT/benches/include/loads.spice
.include $ROOT/circuits/precharge.spice
.include $ROOT/circuits/column_mux.spice
.include $ROOT/circuits/sense_frontend.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/strongarm_latch.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* a balanced read just before the strobe: precharge and equalize off, SAE high at the front end,
* column 0 selected, code 16 after calibration, no cell current
vsrc_low src_low 0 0
xdrv_pre_b pre_b vddb vddb 0 sg13g2_buf_4
xdrv_eq_b eq_b vddb vddb 0 sg13g2_buf_4
xdrv_sae sae vddb vddb 0 sg13g2_buf_4
xdrv_sel0 sel0 vddb vddb 0 sg13g2_buf_2
xdrv_sel1 sel1 src_low vddb 0 sg13g2_buf_2
xdrv_we we src_low vddb 0 sg13g2_buf_2
xdrv_trim4 trim4 vddb vddb 0 sg13g2_buf_1
xdrv_trim3 trim3 src_low vddb 0 sg13g2_buf_1
xdrv_trim2 trim2 src_low vddb 0 sg13g2_buf_1
xdrv_trim1 trim1 src_low vddb 0 sg13g2_buf_1
xdrv_trim0 trim0 src_low vddb 0 sg13g2_buf_1
xdrv_cal_done cal_done vddb vddb 0 sg13g2_buf_1

* the latch's own SAE input is held low, so that it stays in reset and loads the sense
* nodes with its input pair as it does until the strobe; at DC a high SAE would let it decide
xdrv_strobe latch_sae src_low vddb 0 sg13g2_buf_4

* test current drawn from DLB, the side that reads as a one
itest dlb 0 dc 0 ac 1

cw_bl0 bl0 0 {bitline_load}
cw_blb0 blb0 0 {bitline_load}
cw_bl1 bl1 0 {bitline_load}
cw_blb1 blb1 0 {bitline_load}
cw_dl dl 0 {dl_load}
cw_dlb dlb 0 {dlb_load}
cw_sn sn 0 {sn_load}
cw_snb snb 0 {snb_load}

xpre0 bl0 blb0 pre_b eq_b sel0 vdd 0 precharge
xpre1 bl1 blb1 pre_b eq_b sel1 vdd 0 precharge
xmux bl0 blb0 bl1 blb1 dl dlb sel0 sel1 we vdd 0 column_mux
xfe dl dlb sn snb sae pre_b eq_b vbp vdd 0 sense_frontend
xdac sn snb sae trim4 trim3 trim2 trim1 trim0 cal_done vdd 0 trim_dac
xsa sn snb latch_sae dout vdd 0 strongarm_latch
xload dout_b dout vddb 0 sg13g2_inv_1

.control
set wr_singlescale
set wr_vecnames
op
wrdata noise_op.txt v(sn) v(snb) v(dl) v(dlb) v(xfe.vclamp) v(vbp) v(xsa.strobe_b)
ac dec 20 1k 10g
let transimpedance = mag(v(sn) - v(snb))
wrdata noise_gain.txt transimpedance
noise v(sn, snb) itest dec 20 1k 10g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
echo end of run
.endc
.end
