* clamped-bitline current sense front end
.subckt sense_frontend DL DLB SN SNB SAE PRE_B EQ_B VBP VDD VSS

* sense enable inverter for the branch switches
xsae_n sae_b SAE VSS VSS sg13_lv_nmos w=1u l=0.13u  $ drives 32 um of switch gate in about 50 ps
xsae_p sae_b SAE VDD VDD sg13_lv_pmos w=2u l=0.13u  $ twice the nmos for even edges

* reference
* every mirror device has l=0.5u, so widths set the current ratios
xref_d VBP VBP VDD VDD sg13_lv_pmos w=2u l=0.5u  $ one twelfth of a load
xref_r VBP VSS VSS rppd w=0.5u l=340u  $ 680 squares set about 4 uA at tt, loads still 1.7 times the fs_cold cell
xref_c VDD VBP cap_cmim w=26u l=26u  $ about 1 pF against the kick of the falling data lines

* replica at a quarter of the load current, sets VCLAMP at the sense-node level
xrep_ld rep_dl VBP VDD VDD sg13_lv_pmos w=6u l=0.5u  $ a quarter of a load
xrep_sw rep_s VSS rep_dl VDD sg13_lv_pmos w=4u l=0.13u  $ a quarter of a branch switch, always on
xrep_cl vclamp vclamp rep_s VDD sg13_lv_pmos w=4u l=0.2u  $ a quarter of a clamp, diode-connected
xrep_sk vclamp VDD VSS VSS sg13_lv_nmos w=0.26u l=1u  $ a quarter of a sink, so four times its resistance
xrep_c vclamp VSS cap_cmim w=18u l=18u  $ about 0.5 pF holds VCLAMP while the clamps turn on

* loads
* with no switch of their own, they carry no current while the data lines sit at VDD
xld DL VBP VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4  $ 12 um2 for 0.6 uA sigma, 0.1 V overdrive
xldb DLB VBP VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4  $ as xld

* branch switches on the clamp sources
xsw cs sae_b DL VDD sg13_lv_pmos w=16u l=0.13u ng=2  $ about 25 mV drop at the load current
xswb csb sae_b DLB VDD sg13_lv_pmos w=16u l=0.13u ng=2  $ as xsw

* clamps
xcl SN vclamp cs VDD sg13_lv_pmos w=16u l=0.2u ng=4  $ weak to moderate inversion, V_SG under 0.6 V at the load current
xclb SNB vclamp csb VDD sg13_lv_pmos w=16u l=0.2u ng=4  $ as xcl

* triode sinks
* the gates stay at VDD, so the sense nodes rest at VSS between reads
xsk SN VDD VSS VSS sg13_lv_nmos w=1.02u l=1u  $ about 3.7 kOhm at the strobe at tt, sense node near 0.2 V
xskb SNB VDD VSS VSS sg13_lv_nmos w=1.02u l=1u  $ as xsk

* data-line precharge and equalize
xpre DL PRE_B VDD VDD sg13_lv_pmos w=4u l=0.13u  $ restores a data line from a write-disturbed 0.3 V within the precharge
xpreb DLB PRE_B VDD VDD sg13_lv_pmos w=4u l=0.13u  $ as xpre
xeq DL EQ_B DLB VDD sg13_lv_pmos w=4u l=0.13u  $ as xpre
.ends sense_frontend
