# ----------------------------------------------------------------------------
# constraint.sdc   Test sequencer timing constraints
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# Outputs drive the kit buffers in front of the tile (sg13g2_buf_1 to
# sg13g2_buf_4, 2 to 4 fF) and their wiring.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_max_fanout     8   [current_design]
set_max_transition 1.0 [current_design]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

set outside [at_mean_arrival clk]

set tester_inputs  [get_ports start]
set flags          [get_ports {flag_max flag_min}]
set tile_outputs   [get_ports {ctrl test tile_force[*]}]
set tester_outputs [get_ports {done pass}]

set_input_delay  {*}$outside -max 2.0 $tester_inputs
set_input_delay  {*}$outside -min 0.0 $tester_inputs
set_output_delay {*}$outside -max 2.0 [concat $tile_outputs $tester_outputs]
set_output_delay {*}$outside -min 0.0 [concat $tile_outputs $tester_outputs]

# ----------------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------------

# A flag moves only within a few nanoseconds of a force edge and is sampled
# two clocks after that edge. The first period is kept for the force buffers
# and the tile, and the second for the sampling logic.
set_input_delay {*}$outside -max 10.0 $flags
set_input_delay {*}$outside -min 0.0  $flags

# two-cycle capture
set_multicycle_path -setup 2 -from $flags
set_multicycle_path -hold  1 -from $flags

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# Both count from the clock's source edge, because the bounds below ignore
# clock latency and a reference pin would add the tree's latency to them.
set_input_delay -clock clk 0.0 [get_ports {rst_n ctrl_in}]

# rst_n has no relation to clk. Its release is bounded instead of timed
# against an edge, and is safe because every register already holds its next
# value while start is low.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ctrl_in is the array's evaluation clock, passed to ctrl while test is low.
# The 4 ns bound includes the 2 ns output budget, so the sequencer itself may
# add 2 ns, small next to the 10 ns precharge and 30 ns evaluation windows.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports ctrl_in] -to [get_ports ctrl]
set_false_path -hold -from [get_ports ctrl_in]
