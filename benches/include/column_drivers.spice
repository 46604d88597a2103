* kit standard-cell drivers on the bench supply vddb, from the stimulus sources
* word lines
xdrv_wl0 wl0 src_wl0 vddb 0 sg13g2_buf_2
xdrv_wl1 wl1 src_wl1 vddb 0 sg13g2_buf_2
xdrv_wl2 wl2 src_wl2 vddb 0 sg13g2_buf_2
xdrv_wl3 wl3 src_wl3 vddb 0 sg13g2_buf_2
xdrv_wl4 wl4 src_wl4 vddb 0 sg13g2_buf_2
xdrv_wl5 wl5 src_wl5 vddb 0 sg13g2_buf_2
xdrv_wl6 wl6 src_wl6 vddb 0 sg13g2_buf_2
xdrv_wl7 wl7 src_wl7 vddb 0 sg13g2_buf_2
xdrv_wl8 wl8 src_wl8 vddb 0 sg13g2_buf_2
xdrv_wl9 wl9 src_wl9 vddb 0 sg13g2_buf_2
xdrv_wl10 wl10 src_wl10 vddb 0 sg13g2_buf_2
xdrv_wl11 wl11 src_wl11 vddb 0 sg13g2_buf_2
xdrv_wl12 wl12 src_wl12 vddb 0 sg13g2_buf_2
xdrv_wl13 wl13 src_wl13 vddb 0 sg13g2_buf_2
xdrv_wl14 wl14 src_wl14 vddb 0 sg13g2_buf_2
xdrv_wl15 wl15 src_wl15 vddb 0 sg13g2_buf_2

* precharge, equalize and sense enable
xdrv_pre_b pre_b src_pre_b vddb 0 sg13g2_buf_4
xdrv_eq_b eq_b src_eq_b vddb 0 sg13g2_buf_4
xdrv_sae sae src_sae vddb 0 sg13g2_buf_4

* select and write
xdrv_sel0 sel0 src_sel0 vddb 0 sg13g2_buf_2
xdrv_sel1 sel1 src_sel1 vddb 0 sg13g2_buf_2
xdrv_we we src_we vddb 0 sg13g2_buf_2
xdrv_din din src_din vddb 0 sg13g2_buf_1

* clock and reset of the calibration logic
xdrv_clk clk src_clk vddb 0 sg13g2_buf_1
xdrv_rst_n rst_n src_rst_n vddb 0 sg13g2_buf_1

* output load on the bench supply, so that the column supply carries only the column
xload dout_b dout vddb 0 sg13g2_inv_1
