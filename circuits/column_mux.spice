* 2:1 read-only column mux

.subckt column_mux BL0 BLB0 BL1 BLB1 DL DLB SEL0 SEL1 WE VDD VSS

* write enable inverter
* minimum, it drives two nand inputs
xpi we_b WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xni we_b WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* column 0 gate, low while SEL0 is high and WE is low
* 0.6 um nand drives 10 um of pass gate in about 0.1 ns
xpg0_a gate0 SEL0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xpg0_b gate0 we_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xng0_a gate0 SEL0 mid0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xng0_b mid0 we_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* column 1 gate
xpg1_a gate1 SEL1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xpg1_b gate1 we_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xng1_a gate1 SEL1 mid1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xng1_b mid1 we_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* pass devices
* 5 um keeps the drop under 40 mV for 35 uA at fs_cold with the data line at 0.85 V
xpass_bl0 DL gate0 BL0 VDD sg13_lv_pmos w=5.0u l=0.13u ng=4
xpass_blb0 DLB gate0 BLB0 VDD sg13_lv_pmos w=5.0u l=0.13u ng=4
xpass_bl1 DL gate1 BL1 VDD sg13_lv_pmos w=5.0u l=0.13u ng=4
xpass_blb1 DLB gate1 BLB1 VDD sg13_lv_pmos w=5.0u l=0.13u ng=4

.ends column_mux
