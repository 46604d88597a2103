sense_frontend: sense-node difference at the latch strobe for a weak cell read from each side
.include $ROOT/benches/include/loads.spice
.include $ROOT/circuits/precharge.spice
.include $ROOT/circuits/column_mux.spice
.include $ROOT/circuits/trim_dac.spice
.include $ROOT/circuits/strongarm_latch.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* near the read current of the 3 sigma weak cell at ss_hot (9.0 uA in the weak-cell bench), at every corner
.param icell = 9u

* two read cycles with the column's timing: precharge and equalize released at 1 ns, SAE high from 1.5 to 4.5 ns
vpre_b src_pre_b 0 pwl(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0 11n 0 11.05n {vdd} 15n {vdd} 15.05n 0)
vsae src_sae 0 pwl(0 0 1.5n 0 1.55n {vdd} 4.5n {vdd} 4.55n 0 11.5n 0 11.55n {vdd} 14.5n {vdd} 14.55n 0)
xdrv_pre_b pre_b src_pre_b vddb 0 sg13g2_buf_4
xdrv_eq_b eq_b src_pre_b vddb 0 sg13g2_buf_4
xdrv_sae sae src_sae vddb 0 sg13g2_buf_4

* column 0 selected, no write, trim at code 16 (no differential current) after calibration
xdrv_sel0 sel0 vddb vddb 0 sg13g2_buf_2
xdrv_sel1 sel1 0 vddb 0 sg13g2_buf_2
xdrv_we we 0 vddb 0 sg13g2_buf_2
xdrv_trim4 trim4 vddb vddb 0 sg13g2_buf_1
xdrv_trim3 trim3 0 vddb 0 sg13g2_buf_1
xdrv_trim2 trim2 0 vddb 0 sg13g2_buf_1
xdrv_trim1 trim1 0 vddb 0 sg13g2_buf_1
xdrv_trim0 trim0 0 vddb 0 sg13g2_buf_1
xdrv_cal_done cal_done vddb vddb 0 sg13g2_buf_1

* cell current from BL0 in the first read and from BLB0 in the second, with the word line's edges
icell_bl bl0 0 pwl(0 0 1.5n 0 1.55n {icell} 4.5n {icell} 4.55n 0)
icell_blb blb0 0 pwl(0 0 11.5n 0 11.55n {icell} 14.5n {icell} 14.55n 0)

* wire estimates between the blocks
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
xsa sn snb sae dout vdd 0 strongarm_latch
xload dout_b dout vddb 0 sg13g2_inv_1

.tran 5p 16n

* strobe instants from the latch's own delay chain
.meas tran strobe_delay trig v(sae) val={vdd/2} rise=1 targ v(xsa.strobe_b) val={vdd/2} fall=1
.meas tran diff_bl find par('v(snb)-v(sn)') when v(xsa.strobe_b)={vdd/2} fall=1
.meas tran diff_blb find par('v(sn)-v(snb)') when v(xsa.strobe_b)={vdd/2} fall=2
.meas tran dl_at_strobe find v(dl) when v(xsa.strobe_b)={vdd/2} fall=1
.meas tran vclamp_at_strobe find v(xfe.vclamp) when v(xsa.strobe_b)={vdd/2} fall=1
.meas tran strobe_delay_ns param='strobe_delay*1e9'
.meas tran sense_diff_bl_mv param='diff_bl*1e3'
.meas tran sense_diff_blb_mv param='diff_blb*1e3'
.meas tran sense_diff_mv param='min(diff_bl, diff_blb)*1e3'
.end
