* setup bench
* ----------------------------------------------------------------------------
* setup.sp      Pixel setup time before release
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* Neighbours hold 1.1 V. The centre line is first settled for 1.5 us at 1.2 V
* and then at 0.7 V, which gives each level's reference, because gate leakage
* holds a settled line about 0.9 mV below its source at 1.2 V. The centre then
* steps between the two levels, each step one pixel setup time (1.1 us)
* before a release, the later ones when ctrl falls. A last release only 10 ns
* after a step shows what a short setup does.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/loads_array.spice
.include $ROOT/cells/tile.spice
.include $ROOT/cells/centre.spice
.csparam vdd_level = {vdd}

v_supply  supply        0 pwl(0 0 100n {vdd})
v_load    load_supply   0 pwl(0 0 100n {vdd})
v_driver  driver_supply 0 pwl(0 0 100n {vdd})

* releases at 4200, 5340 and 5390 ns, 40 ns high
v_ctrl ctrl_source 0 pwl(0 0
+ 4200n 0 4200.1n {vdd} 4240n {vdd} 4240.1n 0
+ 5340n 0 5340.1n {vdd} 5380n {vdd} 5380.1n 0
+ 5390n 0 5390.1n {vdd} 5430n {vdd} 5430.1n 0)
v_test test_source 0 0

v_pixel0 pixel_source0 0 pwl(0 1.2 1600n 1.2 1601n 0.7 3100n 0.7 3101n 1.2 4240n 1.2 4241n 0.7 5380n 0.7 5381n 1.2)
v_pixel1 pixel_source1 0 1.1
v_pixel2 pixel_source2 0 1.1
v_pixel3 pixel_source3 0 1.1
v_pixel4 pixel_source4 0 1.1
v_pixel5 pixel_source5 0 1.1
v_pixel6 pixel_source6 0 1.1
v_pixel7 pixel_source7 0 1.1
v_pixel8 pixel_source8 0 1.1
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
save v(flag_max) v(flag_min) v(xfix.line0)
tran 0.2n 5431n 0 2n
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level

meas tran max1 find v(flag_max) at=4239n
meas tran min1 find v(flag_min) at=4239n
meas tran max2 find v(flag_max) at=5379n
meas tran min2 find v(flag_min) at=5379n
meas tran max3 find v(flag_max) at=5429n
meas tran min3 find v(flag_min) at=5429n
meas tran reference_high find v(xfix.line0) at=1599.9n
meas tran reference_low find v(xfix.line0) at=3099.9n
meas tran line_high find v(xfix.line0) at=4199.9n
meas tran line_low find v(xfix.line0) at=5339.9n
meas tran line_short find v(xfix.line0) at=5390n

let wrong = 0
let wrong = wrong + 1 - (max1 gt high) + 1 - (min1 lt low)
let wrong = wrong + 1 - (max2 lt low) + 1 - (min2 gt high)
let settle_mv = abs(line_high - reference_high) * 1000
if abs(line_low - reference_low) * 1000 > settle_mv
  let settle_mv = abs(line_low - reference_low) * 1000
end
echo "after 1.1 us: centre line at $&line_high V (settled $&reference_high V), at $&line_low V (settled $&reference_low V)"
echo "after 10 ns: centre line at $&line_short V, flags $&max3 $&min3 V against 1 0 expected"
print wrong settle_mv
.endc
.end
