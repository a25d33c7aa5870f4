# Worst setup and hold slack of the routed sequencer, one corner at a time
set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts "setup_slack_$corner = [format %.4f [sta::worst_slack -max -corner $corner]]"
    puts "hold_slack_$corner = [format %.4f [sta::worst_slack -min -corner $corner]]"
}
