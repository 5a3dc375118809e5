# ----------------------------------------------------------------------------
# timing.tcl   Routed sequencer timing at one corner
# ----------------------------------------------------------------------------

set corner  $::env(SEQUENCER_CORNER)
set results $::env(SEQUENCER_RESULTS)
set libraries [dict create \
    slow $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------

# The flow extracts once with the platform's nominal rules, so both corners
# read the same SPEF.
read_liberty [dict get $libraries $corner]
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Port delays need the tree's latency, and the loads they set are timed
# correctly only once the parasitics are read again.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

set sta_recovery_removal_checks_enabled 1
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts "figure corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set cells 0
set area 0.0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [expr {double([$block getDbUnitsPerMicron])}]
set die [$block getDieArea]
puts [format "figure cells %d" $cells]
puts [format "figure cell_area_um2 %.1f" [expr {$area / $micron / $micron}]]
puts [format "figure die_um %.2f %.2f" \
    [expr {[$die dx] / $micron}] [expr {[$die dy] / $micron}]]

check_antennas
