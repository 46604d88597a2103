* 5-bit offset-binary current trim across the sense nodes
.subckt trim_dac SN SNB SAE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_DONE VDD VSS

* unit reference
* a threshold-difference loop: the short diode's higher threshold, less the
* long device's, stands across the resistor, so the unit current holds over
* supply, process and temperature where a VDD - V_SG reference loses half
xref_pd VBD VBD VDD VDD sg13_lv_pmos w=1.8u l=3.3u ng=4  $ four unit fingers, so the units mirror it exactly
xref_pm VBN VBD VDD VDD sg13_lv_pmos w=1.8u l=3.3u ng=4  $ as xref_pd
xref_nd VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.13u  $ short channel for the high threshold, 4 um for 5 mV sigma
xref_ns VBD VBN ref_s VSS sg13_lv_nmos w=8u l=2u  $ long channel for the low threshold
xref_r ref_s VSS VSS rppd w=0.5u l=298u  $ 596 squares, about 1 uA, sets the step at the data lines to 0.5 uA
xref_c VDD VBD cap_cmim w=10u l=10u  $ about 0.15 pF against the kick of a code change on the unit gates

* start-up
* the sense inverter switches near 0.16 V, well below every running VBN, so
* the start-up device is off in operation and the pull-up draws about 0.1 uA
xstart_p start VBN VDD VDD sg13_lv_pmos w=0.15u l=20u  $ weak pull-up
xstart_n start VBN VSS VSS sg13_lv_nmos w=4u l=1u  $ long and wide, so it wins at any running VBN
xstart VBD start VSS VSS sg13_lv_nmos w=0.15u l=1u  $ pulls VBD down out of the zero-current state

* search enable
* the search unit follows CAL_DONE alone, which changes only between cycles
xdone_n done_b CAL_DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum load on CAL_DONE
xdone_p done_b CAL_DONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ twice the nmos for even edges

* code buffers
xb4 t4 tb4 TRIM4 VDD VSS trim_dac_bit_buffer
xb3 t3 tb3 TRIM3 VDD VSS trim_dac_bit_buffer
xb2 t2 tb2 TRIM2 VDD VSS trim_dac_bit_buffer
xb1 t1 tb1 TRIM1 VDD VSS trim_dac_bit_buffer
xb0 t0 tb0 TRIM0 VDD VSS trim_dac_bit_buffer

* steering, one cell per bit and one for the fixed unit on the SNB side
* the code alone steers each unit to the SN side (out_a) or the SNB side (out_b),
* held through the whole cycle, so no steering gate moves with SAE
* switch width follows the bit's current, so every unit drain sits at one voltage
xs4 u4 out_a out_b t4 tb4 VDD trim_dac_steer width=4.8u
xs3 u3 out_a out_b t3 tb3 VDD trim_dac_steer width=2.4u
xs2 u2 out_a out_b t2 tb2 VDD trim_dac_steer width=1.2u
xs1 u1 out_a out_b t1 tb1 VDD trim_dac_steer width=0.6u
xs0 u0 out_a out_b t0 tb0 VDD trim_dac_steer width=0.3u
xsf uf out_a out_b VSS VDD VDD trim_dac_steer width=0.3u
* one more unit on the SNB side while CAL_DONE is low, half a step toward zero,
* so the search ends on the code nearest balance instead of the last code that
* reads zero; parked on VSS after calibration
xsh uh out_b VSS done_b CAL_DONE VDD trim_dac_steer width=0.3u

* sense-enable gate
* the summed lines pass to SN and SNB while SAE is high and go to VSS while it
* is low, so the units run on and the sense nodes see only leakage between reads
* one pair of gates serves every code, so their edges meet SN and SNB alike
xsae_n1 sae_b SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum load on SAE
xsae_p1 sae_b SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ twice the nmos for even edges
xsae_n2 sae_d sae_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as xsae_n1
xsae_p2 sae_d sae_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as xsae_p1
xpass_a SN sae_d out_a VSS sg13_lv_nmos w=0.5u l=0.13u  $ one finger under the well: about 2 kOhm, whose drop the saturated steering switches take up
xpass_b SNB sae_d out_b VSS sg13_lv_nmos w=0.5u l=0.13u  $ as xpass_a
xdump_a out_a sae_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ as xpass_a; out_a rests a few tens of mV above VSS, as SN does
xdump_b out_b sae_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ as xdump_a

* unit sources
xu4_0 u4 VBD VDD VDD trim_dac_unit
xu4_1 u4 VBD VDD VDD trim_dac_unit
xu4_2 u4 VBD VDD VDD trim_dac_unit
xu4_3 u4 VBD VDD VDD trim_dac_unit
xu4_4 u4 VBD VDD VDD trim_dac_unit
xu4_5 u4 VBD VDD VDD trim_dac_unit
xu4_6 u4 VBD VDD VDD trim_dac_unit
xu4_7 u4 VBD VDD VDD trim_dac_unit
xu4_8 u4 VBD VDD VDD trim_dac_unit
xu4_9 u4 VBD VDD VDD trim_dac_unit
xu4_10 u4 VBD VDD VDD trim_dac_unit
xu4_11 u4 VBD VDD VDD trim_dac_unit
xu4_12 u4 VBD VDD VDD trim_dac_unit
xu4_13 u4 VBD VDD VDD trim_dac_unit
xu4_14 u4 VBD VDD VDD trim_dac_unit
xu4_15 u4 VBD VDD VDD trim_dac_unit
xu3_0 u3 VBD VDD VDD trim_dac_unit
xu3_1 u3 VBD VDD VDD trim_dac_unit
xu3_2 u3 VBD VDD VDD trim_dac_unit
xu3_3 u3 VBD VDD VDD trim_dac_unit
xu3_4 u3 VBD VDD VDD trim_dac_unit
xu3_5 u3 VBD VDD VDD trim_dac_unit
xu3_6 u3 VBD VDD VDD trim_dac_unit
xu3_7 u3 VBD VDD VDD trim_dac_unit
xu2_0 u2 VBD VDD VDD trim_dac_unit
xu2_1 u2 VBD VDD VDD trim_dac_unit
xu2_2 u2 VBD VDD VDD trim_dac_unit
xu2_3 u2 VBD VDD VDD trim_dac_unit
xu1_0 u1 VBD VDD VDD trim_dac_unit
xu1_1 u1 VBD VDD VDD trim_dac_unit
xu0_0 u0 VBD VDD VDD trim_dac_unit
xuf_0 uf VBD VDD VDD trim_dac_unit
xuh_0 uh VBD VDD VDD trim_dac_unit
.ends trim_dac

.subckt trim_dac_unit D VBD VDD VB
xp D VBD VDD VB sg13_lv_pmos w=0.45u l=3.3u  $ one finger of the reference device, 0.3 uA
.ends trim_dac_unit

* t = 1 steers the unit to A, tb = 1 to B; t and tb are complements
.subckt trim_dac_steer U A B T TB VB width=0.3u
xsw_a A TB U VB sg13_lv_pmos w={width} l=0.13u  $ width set by the bit's current, drop under 20 mV
xsw_b B T U VB sg13_lv_pmos w={width} l=0.13u  $ as xsw_a
.ends trim_dac_steer

.subckt trim_dac_bit_buffer T TB IN VDD VSS
xn1 TB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ minimum input load on TRIM
xp1 TB IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ twice the nmos for even edges
xn2 T TB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ as xn1
xp2 T TB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as xp1
.ends trim_dac_bit_buffer
