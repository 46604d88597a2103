* 6T bitcell at logic-rule sizes

.subckt bitcell BL BLB WL VDD VSS

* cross-coupled pair
* 0.36 um holds the half-select bump to about 60 mV at fs_cold, far below the 0.55 V trip point
xpd_q Q QB VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
xpd_qb QB Q VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
* long pull-up loses to the access device in a write at sf_cold
xpu_q Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
xpu_qb QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1

* access
* 0.8 um length holds the fs_cold read current under I_L/1.5 and keeps tt above 20 uA
xax_q BL WL Q VSS sg13_lv_nmos w=0.15u l=0.8u ng=1
xax_qb BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.8u ng=1

.ends bitcell
