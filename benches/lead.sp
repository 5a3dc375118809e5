* lead bench
* ----------------------------------------------------------------------------
* lead.sp       Arrival lead per mV and pixel line movement
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* Every pixel holds one level except the east neighbour (pixel 3), which sits
* one step above it. The lead is the arrival of the north neighbour (pixel 1)
* less that of the east one, per mV of step. Lift and movement are read on
* the two lines, each against its own value just before release. Each level
* starts from the precharge operating point, where the lines are settled, and
* releases at 5 ns. Times are taken as trig-targ differences, because a meas
* result keeps only seven digits.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/loads_race.spice
.include $ROOT/build/pex/line_load.spice
.include $ROOT/cells/tile.spice
.include $ROOT/cells/centre.spice
.csparam vdd_level = {vdd}
.param level=1.2 step=0.003

v_supply  supply        0 {vdd}
v_load    load_supply   0 {vdd}
v_driver  driver_supply 0 {vdd}

v_ctrl ctrl_source 0 pwl(0 0 5n 0 5.1n {vdd})
v_test test_source 0 0

v_pixel0 pixel_source0 0 {level}
v_pixel1 pixel_source1 0 {level}
v_pixel2 pixel_source2 0 {level}
v_pixel3 pixel_source3 0 {level + step}
v_pixel4 pixel_source4 0 {level}
v_pixel5 pixel_source5 0 {level}
v_pixel6 pixel_source6 0 {level}
v_pixel7 pixel_source7 0 {level}
v_pixel8 pixel_source8 0 {level}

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
+ pixel_source0 pixel_source1 pixel_source2 pixel_source3 pixel_source4 pixel_source5 pixel_source6 pixel_source7 pixel_source8
+ ctrl_source test_source
+ force_source0 force_source1 force_source2 force_source3 force_source4 force_source5 force_source6 force_source7 force_source8
+ flag_max flag_min fixture

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
let half = 0.5 * vdd_level

* 3 mV at the top of the range
alterparam level=1.2
alterparam step=0.003
reset
save v(xfix.ctrl_tile) v(xfix.xtile.arrival1) v(xfix.xtile.arrival3) v(xfix.line1) v(xfix.line3)
tran 0.2n 45n 0 0.5n
meas tran crossing_high trig v(xfix.ctrl_tile) val=$&half rise=1 targ v(xfix.xtile.arrival1) val=$&half rise=1
meas tran lead_high trig v(xfix.xtile.arrival3) val=$&half rise=1 targ v(xfix.xtile.arrival1) val=$&half rise=1
meas tran east_at when v(xfix.xtile.arrival3)=half rise=1
meas tran north_before find v(xfix.line1) at=4n
meas tran east_before find v(xfix.line3) at=4n
meas tran north_peak max v(xfix.line1) from=5n to=35n
meas tran north_then find v(xfix.line1) at=$&east_at
meas tran east_then find v(xfix.line3) at=$&east_at
let lead_high_ps_per_mv = lead_high * 1e12 / 3
let lift_mv = (north_peak - north_before) * 1e3
let line_difference_mv = abs((east_then - east_before) - (north_then - north_before)) * 1e3
let crossing_high_ns = crossing_high * 1e9
echo "1.2 V: north arrives $&crossing_high_ns ns after ctrl, the line lifts $&lift_mv mV"
set lead_high = "$&lead_high_ps_per_mv"
set lift = "$&lift_mv"
set line_difference = "$&line_difference_mv"

* 1 mV at the bottom of the range
alterparam level=0.7
alterparam step=0.001
reset
save v(xfix.ctrl_tile) v(xfix.xtile.arrival1) v(xfix.xtile.arrival3)
tran 0.2n 45n 0 0.5n
meas tran crossing_low trig v(xfix.ctrl_tile) val=$&half rise=1 targ v(xfix.xtile.arrival1) val=$&half rise=1
meas tran lead_low trig v(xfix.xtile.arrival3) val=$&half rise=1 targ v(xfix.xtile.arrival1) val=$&half rise=1
let lead_low_ps_per_mv = lead_low * 1e12
let crossing_low_ns = crossing_low * 1e9
echo "0.7 V: north arrives $&crossing_low_ns ns after ctrl"

let lead_high_ps_per_mv = $lead_high
let lift_mv = $lift
let line_difference_mv = $line_difference
print lead_high_ps_per_mv lead_low_ps_per_mv lift_mv line_difference_mv
.endc
.end
