# Final figures of the routed block: violations and worst slack over both corners

set results $::env(RESULTS)
set libs $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib

read_db $results/6_final.odb
read_sdc $::env(SDC)

# The kit's extraction rules hold a single corner, so the flow writes one SPEF
# and both corners read it.
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# routing
drt::check_drc -output_file $results/final_drc.rpt
set drc_count 0
set report [open $results/final_drc.rpt]
foreach line [split [read $report] "\n"] {
  if {[regexp {^\s*violation type:} $line]} { incr drc_count }
}
close $report

set antenna_count [check_antennas -report_file $results/final_antennas.rpt]

# timing
# Unconstrained paths return a huge slack, which must never read as a pass.
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e3} { error "no constrained path found" }
}

set out [open $::env(FIGURES) w]
puts $out "drc $drc_count"
puts $out "antenna $antenna_count"
puts $out "setup [format %.3f $setup]"
puts $out "hold [format %.3f $hold]"
close $out
