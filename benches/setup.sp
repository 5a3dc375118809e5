* setup bench
* ----------------------------------------------------------------------------
* setup.sp      Pixel setup time before release
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* Neighbours hold 1.1 V. The centre steps between 0.7 and 1.2 V when ctrl
* falls, and the next release follows one pixel setup time (400 ns) later.
* A last release only 10 ns after the step shows what a short setup does.
* The line references are taken after at least 500 ns at each level, because
* gate leakage holds a settled line 0.9 mV below its source at 1.2 V.

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/tile.spice
.include $ROOT/cells/centre.spice
.csparam vdd_level = {vdd}

v_supply  supply        0 pwl(0 0 100n {vdd})
v_load    load_supply   0 pwl(0 0 100n {vdd})
v_driver  driver_supply 0 pwl(0 0 100n {vdd})

* releases at 1100, 1540, 1980 and 2030 ns, 40 ns high
v_ctrl ctrl_source 0 pwl(0 0
+ 1100n 0 1100.1n {vdd} 1140n {vdd} 1140.1n 0
+ 1540n 0 1540.1n {vdd} 1580n {vdd} 1580.1n 0
+ 1980n 0 1980.1n {vdd} 2020n {vdd} 2020.1n 0
+ 2030n 0 2030.1n {vdd} 2070n {vdd} 2070.1n 0)
v_test test_source 0 0

v_pixel0 pixel_source0 0 pwl(0 1.2 600n 1.2 601n 0.7 1140n 0.7 1141n 1.2 1580n 1.2 1581n 0.7 2020n 0.7 2021n 1.2)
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
tran 0.2n 2071n
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level

meas tran max1 find v(flag_max) at=1139n
meas tran min1 find v(flag_min) at=1139n
meas tran max2 find v(flag_max) at=1579n
meas tran min2 find v(flag_min) at=1579n
meas tran max3 find v(flag_max) at=2019n
meas tran min3 find v(flag_min) at=2019n
meas tran max4 find v(flag_max) at=2069n
meas tran min4 find v(flag_min) at=2069n
meas tran reference_high find v(xfix.line0) at=599.9n
meas tran reference_low find v(xfix.line0) at=1099.9n
meas tran line_high find v(xfix.line0) at=1539.9n
meas tran line_low find v(xfix.line0) at=1979.9n
meas tran line_short find v(xfix.line0) at=2030n

let wrong = 0
let wrong = wrong + 1 - (max1 lt low) + 1 - (min1 gt high)
let wrong = wrong + 1 - (max2 gt high) + 1 - (min2 lt low)
let wrong = wrong + 1 - (max3 lt low) + 1 - (min3 gt high)
let settle_mv = abs(line_high - reference_high) * 1000
if abs(line_low - reference_low) * 1000 > settle_mv
  let settle_mv = abs(line_low - reference_low) * 1000
end
echo "after 400 ns: centre line at $&line_high V (settled $&reference_high V), at $&line_low V (settled $&reference_low V)"
echo "after 10 ns: centre line at $&line_short V, flags $&max4 $&min4 V against 1 0 expected"
print wrong settle_mv
.endc
.end
