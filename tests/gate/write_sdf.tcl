# SDF of the routed logic at the slow and fast corners

set results $::env(RESULTS)
set libs $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib

read_db $results/6_final.odb
read_sdc $::env(SDC)

# The kit's extraction rules hold one corner, so both corners read the flow's one SPEF.
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  write_sdf -scene $corner -divider . -no_timestamp $::env(OUT)/$corner.sdf
}
