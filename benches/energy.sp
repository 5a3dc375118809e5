* energy bench
* ----------------------------------------------------------------------------
* energy.sp     Energy of one evaluation cycle
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* Three evaluations of 30 ns with 10 ns of precharge between them, from the
* precharge operating point, where the pixel lines are settled. The
* precharge after the second evaluation and the third evaluation are
* measured, because the first precharge after the operating point draws
* less than every later one: tile supply plus the charge the tile draws on
* ctrl. Three pixel patterns, worst one reported.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/loads_array.spice
.include $ROOT/cells/tile.spice
.include $ROOT/cells/centre.spice
.csparam vdd_level = {vdd}
.param p0=0.7 p1=0.7 p2=0.7 p3=0.7 p4=0.7 p5=0.7 p6=0.7 p7=0.7 p8=0.7

v_supply  supply        0 {vdd}
v_load    load_supply   0 {vdd}
v_driver  driver_supply 0 {vdd}

v_ctrl ctrl_source 0 pwl(0 0 5n 0 5.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 75n {vdd} 75.1n 0 85n 0 85.1n {vdd} 115n {vdd} 115.1n 0)
v_test test_source 0 0

v_pixel0 pixel_source0 0 {p0}
v_pixel1 pixel_source1 0 {p1}
v_pixel2 pixel_source2 0 {p2}
v_pixel3 pixel_source3 0 {p3}
v_pixel4 pixel_source4 0 {p4}
v_pixel5 pixel_source5 0 {p5}
v_pixel6 pixel_source6 0 {p6}
v_pixel7 pixel_source7 0 {p7}
v_pixel8 pixel_source8 0 {p8}
v_force0 force_source0 0 0
v_force1 force_source1 0 0
v_force2 force_source2 0 0
v_force3 force_source3 0 0
v_force4 force_source4 0 0
v_force5 force_source5 0 0
v_force6 force_source6 0 0
v_force7 force_source7 0 0
v_force8 force_source8 0 0

xfix supply load_supply driver_supply 0
+ pixel_source0 pixel_source1 pixel_source2 pixel_source3 pixel_source4
+ pixel_source5 pixel_source6 pixel_source7 pixel_source8
+ ctrl_source test_source
+ force_source0 force_source1 force_source2 force_source3 force_source4
+ force_source5 force_source6 force_source7 force_source8
+ flag_max flag_min fixture

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
let energy_pj = 0
let worst = 0

* all at 0.7 V, all at 1.2 V, mixed
* alterparam takes one parameter a line
foreach pattern 1 2 3
  if $pattern = 1
    alterparam p0=0.7
    alterparam p1=0.7
    alterparam p2=0.7
    alterparam p3=0.7
    alterparam p4=0.7
    alterparam p5=0.7
    alterparam p6=0.7
    alterparam p7=0.7
    alterparam p8=0.7
  end
  if $pattern = 2
    alterparam p0=1.2
    alterparam p1=1.2
    alterparam p2=1.2
    alterparam p3=1.2
    alterparam p4=1.2
    alterparam p5=1.2
    alterparam p6=1.2
    alterparam p7=1.2
    alterparam p8=1.2
  end
  if $pattern = 3
    alterparam p0=0.95
    alterparam p1=1.2
    alterparam p2=0.7
    alterparam p3=1.1
    alterparam p4=0.8
    alterparam p5=1.0
    alterparam p6=0.9
    alterparam p7=0.75
    alterparam p8=1.15
  end
  reset
  save v(supply) i(v_supply) v(xfix.ctrl) i(v.xfix.v_ctrl_meter)
  tran 0.1n 116n 0 0.5n

  * a failed measurement keeps its old value, so each starts from a value that fails the row
  let supply_pre = 1
  let supply_eval = 1
  let ctrl_pre = -1
  let ctrl_eval = -1
  let supply_power = -v(supply) * i(v_supply)
  let ctrl_power = v(xfix.ctrl) * i(v.xfix.v_ctrl_meter)
  meas tran supply_pre integ supply_power from=75n to=85.05n
  meas tran supply_eval integ supply_power from=85.05n to=115n
  meas tran ctrl_pre integ ctrl_power from=75n to=85.05n
  meas tran ctrl_eval integ ctrl_power from=85.05n to=115n
  let precharge_pj = (supply_pre + ctrl_pre) * 1e12
  let evaluation_pj = (supply_eval + ctrl_eval) * 1e12
  let total_pj = precharge_pj + evaluation_pj
  echo "pattern $pattern: precharge $&precharge_pj pJ, evaluation $&evaluation_pj pJ, cycle $&total_pj pJ"

  * a transient that stops early integrates a short window, so it fails the row
  let finished = time[length(time) - 1]
  if finished < 115e-9
    echo "pattern $pattern: the transient stopped at $&finished s, no figure"
    let total_pj = 1000
  end
  if total_pj > energy_pj
    let energy_pj = total_pj
    let worst = $pattern
  end
end

echo "worst pattern: $&worst"
print energy_pj
.endc
.end
