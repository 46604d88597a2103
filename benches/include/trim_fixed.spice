* TRIM from the bench's code alone
xdrv_trim4 trim4 src_trim4 vddb 0 sg13g2_buf_1
xdrv_trim3 trim3 src_trim3 vddb 0 sg13g2_buf_1
xdrv_trim2 trim2 src_trim2 vddb 0 sg13g2_buf_1
xdrv_trim1 trim1 src_trim1 vddb 0 sg13g2_buf_1
xdrv_trim0 trim0 src_trim0 vddb 0 sg13g2_buf_1

* the column as after calibration
xdrv_cal_done column_cal_done vddb vddb 0 sg13g2_buf_1
