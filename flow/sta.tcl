set lib $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef -corner slow $::env(FLOW_STAGES)/slow.spef
read_spef -corner fast $::env(FLOW_STAGES)/fast.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts "slack $corner setup [worst_slack -corner $corner -max]"
    puts "slack $corner hold [worst_slack -corner $corner -min]"
}
