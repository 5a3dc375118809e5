* speed bench
* ----------------------------------------------------------------------------
* speed.sp      Flag valid time after release
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* Neighbours at 0.705 V, centre at 0.710 V in one run and 0.700 V in the
* other. Each run starts from the precharge operating point, where the pixel
* lines are settled, releases at 5 ns and again after a 10 ns precharge.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/loads_array.spice
.include $ROOT/cells/tile.spice
.include $ROOT/cells/centre.spice
.csparam vdd_level = {vdd}
.param centre_level=0.710

v_supply  supply        0 {vdd}
v_load    load_supply   0 {vdd}
v_driver  driver_supply 0 {vdd}

* releases at 5 and 55 ns, 40 ns high
v_ctrl ctrl_source 0 pwl(0 0
+ 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0
+ 55n 0 55.1n {vdd} 95n {vdd} 95.1n 0)
v_test test_source 0 0

v_pixel0 pixel_source0 0 {centre_level}
v_pixel1 pixel_source1 0 0.705
v_pixel2 pixel_source2 0 0.705
v_pixel3 pixel_source3 0 0.705
v_pixel4 pixel_source4 0 0.705
v_pixel5 pixel_source5 0 0.705
v_pixel6 pixel_source6 0 0.705
v_pixel7 pixel_source7 0 0.705
v_pixel8 pixel_source8 0 0.705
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
* A release is timed from the tile's ctrl pin at VDD/2 to the later of the two
* arbiters' grants at VDD/2. The grant that rises must be the correct one.

.control
set num_threads=1
set valid = 0
set wrong = 0

* centre brightest, then darkest
foreach centre 0.710 0.700
alterparam centre_level=$centre
reset
save v(xfix.ctrl_tile) v(flag_max) v(flag_min) v(xfix.xtile.xcentre.beaten_max) v(xfix.xtile.xcentre.beaten_min)
tran 0.5n 96n
let half = 0.5 * vdd_level
let valid_ns = $valid
let wrong_grants = $wrong

foreach release 5 55
  let start = $release * 1e-9
  let stop = start + 39e-9

  * a failed measurement keeps its old value, so each starts from a value that fails the row
  let ctrl_up = -1
  let max_grant = 1
  let min_grant = 1
  meas tran ctrl_up when v(xfix.ctrl_tile)=half rise=1 from=$&start to=$&stop
  if $centre = 0.710
    meas tran max_grant when v(flag_max)=half rise=1 from=$&start to=$&stop
    meas tran min_grant when v(xfix.xtile.xcentre.beaten_min)=half rise=1 from=$&start to=$&stop
    meas tran max_wrong find v(xfix.xtile.xcentre.beaten_max) at=$&stop
    meas tran min_wrong find v(flag_min) at=$&stop
  else
    meas tran max_grant when v(xfix.xtile.xcentre.beaten_max)=half rise=1 from=$&start to=$&stop
    meas tran min_grant when v(flag_min)=half rise=1 from=$&start to=$&stop
    meas tran max_wrong find v(flag_max) at=$&stop
    meas tran min_wrong find v(xfix.xtile.xcentre.beaten_min) at=$&stop
  end
  let later = max_grant
  if min_grant > max_grant
    let later = min_grant
  end
  let took = (later - ctrl_up) * 1e9
  echo "centre $centre V, release at $release ns: valid after $&took ns"
  if took > valid_ns
    let valid_ns = took
  end
  if max_wrong > half
    let wrong_grants = wrong_grants + 1
  end
  if min_wrong > half
    let wrong_grants = wrong_grants + 1
  end
end

set valid = "$&valid_ns"
set wrong = "$&wrong_grants"
end

if wrong_grants > 0
  echo "speed: $&wrong_grants wrong grants, no figure"
else
  print valid_ns
end
.endc
.end
