* clamped-bitline current sense front end
.subckt sense_frontend DL DLB SN SNB SAE PRE_B EQ_B VBP VDD VSS

* sense enable inverter for the branch switches
xsae_n sae_b SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
xsae_p sae_b SAE VDD VDD sg13_lv_pmos w=2u l=0.13u

* reference, 4 uA at tt
xref_d VBP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u
xref_r VBP VSS VSS rppd w=0.5u l=270u
xref_c VDD VBP cap_cmim w=26u l=26u

* replica at a quarter of the load current, sets VCLAMP at the sense-node level
xrep_ld rep_dl VBP VDD VDD sg13_lv_pmos w=6u l=0.5u
xrep_sw rep_s VSS rep_dl VDD sg13_lv_pmos w=4u l=0.13u
xrep_cl vclamp vclamp rep_s VDD sg13_lv_pmos w=4u l=0.2u
xrep_sk vclamp VDD VSS VSS sg13_lv_nmos w=0.3u l=1u
xrep_c vclamp VSS cap_cmim w=18u l=18u

* loads, 48 uA once the data line leaves VDD
xld DL VBP VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4
xldb DLB VBP VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4

* branch switches on the clamp sources
xsw cs sae_b DL VDD sg13_lv_pmos w=16u l=0.13u ng=2
xswb csb sae_b DLB VDD sg13_lv_pmos w=16u l=0.13u ng=2

* clamps, weak to moderate inversion at the load current
xcl SN vclamp cs VDD sg13_lv_pmos w=16u l=0.2u ng=4
xclb SNB vclamp csb VDD sg13_lv_pmos w=16u l=0.2u ng=4

* triode sinks, four times the replica sink
xsk SN VDD VSS VSS sg13_lv_nmos w=1.2u l=1u
xskb SNB VDD VSS VSS sg13_lv_nmos w=1.2u l=1u

* data-line precharge and equalize
xpre DL PRE_B VDD VDD sg13_lv_pmos w=4u l=0.13u
xpreb DLB PRE_B VDD VDD sg13_lv_pmos w=4u l=0.13u
xeq DL EQ_B DLB VDD sg13_lv_pmos w=4u l=0.13u
.ends sense_frontend
