* bitline precharge and equalizer for one pair

.subckt precharge BL BLB PRE_B EQ_B SEL VDD VSS

* precharge gate, low while PRE_B or SEL is low
* minimum nand, the inverter drives only 2.5 um of pmos gate
xpn_pre_a npre PRE_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xpn_pre_b npre SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xnn_pre_a npre PRE_B mid_pre VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnn_pre_b mid_pre SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpi_pre pre_gate npre VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xni_pre pre_gate npre VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* equalizer gate, low while EQ_B or SEL is low
xpn_eq_a neq EQ_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xpn_eq_b neq SEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xnn_eq_a neq EQ_B mid_eq VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnn_eq_b mid_eq SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpi_eq eq_gate neq VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xni_eq eq_gate neq VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* pull-ups and equalizer
* 1 um holds the unselected pair within 30 mV against its half-selected cell at fs_cold
* and brings a written line back to VDD in 0.3 ns at ss_cold
xpre_bl BL pre_gate VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
xpre_blb BLB pre_gate VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
xeq BL eq_gate BLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

.ends precharge
