* border bench
* ----------------------------------------------------------------------------
* border.sp     Border pixel line with and without dummies
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* Centre at 0.705 V, north neighbour at 0.710 V, the rest at 0.700 V, so
* flag_max must stay low. The north line first carries only six front ends,
* and then nine, as a border line does with its dummy front ends.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/loads_array.spice
.include $ROOT/cells/tile.spice
.include $ROOT/cells/centre.spice
.csparam vdd_level = {vdd}
.param north=8

v_supply  supply        0 {vdd}
v_load    load_supply   0 {vdd}
v_driver  driver_supply 0 {vdd}

v_ctrl ctrl_source 0 pwl(0 0 100n 0 100.1n {vdd} 140n {vdd} 140.1n 0)
v_test test_source 0 0

v_pixel0 pixel_source0 0 0.705
v_pixel1 pixel_source1 0 0.710
v_pixel2 pixel_source2 0 0.700
v_pixel3 pixel_source3 0 0.700
v_pixel4 pixel_source4 0 0.700
v_pixel5 pixel_source5 0 0.700
v_pixel6 pixel_source6 0 0.700
v_pixel7 pixel_source7 0 0.700
v_pixel8 pixel_source8 0 0.700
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
+ flag_max flag_min fixture north_loads={north}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(flag_max) v(flag_min) v(xfix.xtile.arrival1) v(xfix.xtile.xcentre.arrival0)
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level

foreach loads 5 8
  alterparam north=$loads
  reset
  tran 0.2n 141n
  let lead = 1
  meas tran north_at when v(xfix.xtile.arrival1)=0.6 rise=1
  meas tran centre_at when v(xfix.xtile.xcentre.arrival0)=0.6 rise=1
  meas tran max_flag find v(flag_max) at=139n
  meas tran min_flag find v(flag_min) at=139n
  let lead = (centre_at - north_at) * 1e12
  let front_ends = $loads + 1
  echo "north line with $&front_ends front ends: north leads the centre by $&lead ps, flags $&max_flag $&min_flag V"
  if $loads = 8
    let wrong = 1 - (max_flag lt low) + 1 - (min_flag lt low)
    let lead_ps = lead
    print wrong lead_ps
  end
end
.endc
.end
