* write driver for one pair

.subckt write_driver BL BLB WE SEL DIN VDD VSS

* data inverter
* settles long before WE rises, so minimum size
xpi din_b DIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xni din_b DIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* data devices on a shared enable stack
* 1 um per device lets the three-high stack empty a bitline in about 0.3 ns, so the cell flips
* within 0.7 ns of WL at ss_hot
xnd_bl BL din_b tail VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xnd_blb BLB DIN tail VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xnwe tail WE foot VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
xnsel foot SEL VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1

.ends write_driver
