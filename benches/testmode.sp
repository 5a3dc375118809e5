MONARC test mode with the sequencer co-simulated
* ----------------------------------------------------------------------------
* testmode.sp   Test-mode steps on the tile through the sequencer
* ----------------------------------------------------------------------------

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/loads_none.spice
.include $ROOT/cells/tile.spice
.include $ROOT/cells/centre.spice

* ----------------------------------------------------------------------------
* Supplies and pixels
* ----------------------------------------------------------------------------

v_supply         supply         0  {vdd}
v_load_supply    load_supply    0  {vdd}
v_driver_supply  driver_supply  0  {vdd}

* discharge path is off in test mode, so one DC level serves every pixel
v_pixel          pixel          0  0.9

* ----------------------------------------------------------------------------
* Tile in its array surroundings
* ----------------------------------------------------------------------------

xfix supply load_supply driver_supply 0
+    pixel pixel pixel pixel pixel pixel pixel pixel pixel
+    ctrl_source test_source
+    force_source0 force_source1 force_source2 force_source3 force_source4
+    force_source5 force_source6 force_source7 force_source8
+    flag_max flag_min fixture

* ----------------------------------------------------------------------------
* Test clock, reset and start
* ----------------------------------------------------------------------------

v_clock_control  clock_control  0  0
a_clock          clock_control  clk  test_clock
.model test_clock d_osc cntl_array=[-1 1] freq_array=[100e6 100e6]
+ duty_cycle=0.5 init_phase=180 rise_delay=20p fall_delay=20p

v_reset          reset          0  pwl(0 0 22n 0 22.1n {vdd})
v_start          start          0  pwl(0 0 42n 0 42.1n {vdd} 62n {vdd} 62.1n 0)
v_ctrl_in        ctrl_in        0  0

* ----------------------------------------------------------------------------
* Sequencer and step checker in Icarus
* ----------------------------------------------------------------------------

a_inputs [reset start ctrl_in] [rst_n_d start_d ctrl_in_d] input_bridge
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=20p fall_delay=20p

* a flag between 10 % and 90 % of VDD reaches the logic as unknown
a_flags [flag_max flag_min] [flag_max_d flag_min_d] flag_bridge
.model flag_bridge adc_bridge in_low={0.1*vdd} in_high={0.9*vdd}
+ rise_delay=20p fall_delay=20p

* vectors are listed most significant bit first
a_rtl [clk rst_n_d start_d ctrl_in_d flag_max_d flag_min_d]
+     [ctrl_d test_d force_d8 force_d7 force_d6 force_d5 force_d4 force_d3
+      force_d2 force_d1 force_d0 done_d pass_d
+      count_d4 count_d3 count_d2 count_d1 count_d0] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["testmode.vvp"] delay=100p

a_outputs [ctrl_d test_d force_d0 force_d1 force_d2 force_d3 force_d4
+          force_d5 force_d6 force_d7 force_d8 done_d pass_d
+          count_d0 count_d1 count_d2 count_d3 count_d4]
+         [ctrl_source test_source force_source0 force_source1 force_source2
+          force_source3 force_source4 force_source5 force_source6
+          force_source7 force_source8 done pass
+          count0 count1 count2 count3 count4] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=80p t_fall=80p

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1

* The RTL is compiled into the run folder before the transient, because
* d_cosim loads it only when the analysis starts.
shell rm -f testmode.vvp
shell iverilog -g2012 -o testmode.vvp $ROOT/benches/testmode_cosim.sv $ROOT/benches/testmode_checker.sv $ROOT/rtl/test_sequencer.sv

save v(start) v(done) v(pass) v(driver_supply) v(flag_max) v(flag_min) v(count0) v(count1) v(count2) v(count3) v(count4)

* The figures are step counts and a time set by the test clock, which the
* looser tolerances below left unchanged at typical (design notes 10).
option reltol=1e-3 trtol=7

* d_cosim cannot take Icarus back in time. With ngspice's own step cap of
* 0.5 ns the solver rejected steps that ended on a clock edge after Icarus
* had run to that edge, at the hot, low-supply crossings (time reversal,
* doc/design_notes.rst 7.17). A 0.2 ns cap keeps those steps short, at no
* cost in CPU time.
tran 0.5n 2.1u 0 0.2n

* step count from the checker
meas tran supply_level find v(driver_supply) at=2.09u
meas tran count_level0 find v(count0) at=2.09u
meas tran count_level1 find v(count1) at=2.09u
meas tran count_level2 find v(count2) at=2.09u
meas tran count_level3 find v(count3) at=2.09u
meas tran count_level4 find v(count4) at=2.09u
let low = 0.1 * supply_level
let high = 0.9 * supply_level
let unresolved = (count_level0 gt low) * (count_level0 lt high)
let unresolved = unresolved + (count_level1 gt low) * (count_level1 lt high)
let unresolved = unresolved + (count_level2 gt low) * (count_level2 lt high)
let unresolved = unresolved + (count_level3 gt low) * (count_level3 lt high)
let unresolved = unresolved + (count_level4 gt low) * (count_level4 lt high)
let steps = (count_level0 gt high) + 2 * (count_level1 gt high) + 4 * (count_level2 gt high)
let steps = steps + 8 * (count_level3 gt high) + 16 * (count_level4 gt high)
if unresolved > 0
  echo "step count unresolved, no figure"
else
  echo "steps_passed = $&steps"
end

* time from start to pass, missing when pass never rises
let half = 0.5 * supply_level
let t_pass = -1
let t_done = -1
meas tran t_start when v(start)=$&half rise=1
meas tran t_pass when v(pass)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
if t_done > 0
  let done_ns = (t_done - t_start) * 1e9
  print done_ns
else
  echo "done never rose"
end
if t_pass > 0
  let pass_ns = (t_pass - t_start) * 1e9
  print pass_ns
else
  echo "pass never rose, no figure"
end
.endc

.end
