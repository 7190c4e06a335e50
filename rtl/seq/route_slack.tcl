# Worst setup and hold slack of the routed gc_sequencer at the slow and fast corners
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(RESULTS)/5_route.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $::env(RESULTS)/5_route.spef
read_spef $::env(RESULTS)/5_route.spef

foreach corner {slow fast} {
  foreach {check limit} {setup max hold min} {
    report_checks -path_delay $limit -corner $corner -format full_clock_expanded -digits 4
    set slack [sta::worst_slack -corner $corner -$limit]
    # an unconstrained design reports an infinite slack
    if { abs($slack) > 1e6 } {
      error "no $check path at the $corner corner"
    }
    puts [format "slack %s %s %.4f" $corner $check $slack]
  }
}
