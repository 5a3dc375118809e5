* arrival load bench
* ----------------------------------------------------------------------------
* arrival_load.spArbiter margins with extra arrival-net load
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* All pixels at 1.2 V. The arbiter input margins are taken with no extra
* load, with 1 fF more on the north neighbour's arrival net, with 1 fF more
* on the centre's, and with the centre 2 mV higher for the scale.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/loads_race.spice
.include $ROOT/build/pex/line_load.spice
.include $ROOT/cells/tile.spice
.include $ROOT/cells/centre.spice
.csparam vdd_level = {vdd}
.param centre_level=1.2 north_extra=1e-18 centre_extra=1e-18

v_supply  supply        0 pwl(0 0 10n {vdd})
v_load    load_supply   0 pwl(0 0 10n {vdd})
v_driver  driver_supply 0 pwl(0 0 10n {vdd})
v_ctrl    ctrl_source   0 pwl(0 0 30n 0 30.1n {vdd})
v_test    test_source   0 0

v_pixel0 pixel_source0 0 {centre_level}
v_pixel1 pixel_source1 0 1.2
v_pixel2 pixel_source2 0 1.2
v_pixel3 pixel_source3 0 1.2
v_pixel4 pixel_source4 0 1.2
v_pixel5 pixel_source5 0 1.2
v_pixel6 pixel_source6 0 1.2
v_pixel7 pixel_source7 0 1.2
v_pixel8 pixel_source8 0 1.2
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

c_north_extra  xfix.xtile.arrival1           0 {north_extra}
c_centre_extra xfix.xtile.xcentre.arrival0   0 {centre_extra}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Margins are the neighbour path's arbiter input time less the centre's, in
* ps, so a positive margin favours flagging the centre as the maximum.

.control
set num_threads=1
let half = 0.5 * vdd_level
* cases: 1 no extra load, 2 north net, 3 centre net, 4 centre 2 mV higher
foreach case 1 2 3 4
  alterparam centre_level=1.2
  alterparam north_extra=1e-18
  alterparam centre_extra=1e-18
  if $case = 2
    alterparam north_extra=1e-15
  end
  if $case = 3
    alterparam centre_extra=1e-15
  end
  if $case = 4
    alterparam centre_level=1.202
  end
  reset
  save v(xfix.xtile.xcentre.first) v(xfix.xtile.xcentre.centre_first) v(xfix.xtile.xcentre.last) v(xfix.xtile.xcentre.centre_last)
  tran 0.05n 45n 0 0.05n
  meas tran first_at when v(xfix.xtile.xcentre.first)=$&half rise=1 td=30n
  meas tran centre_first_at when v(xfix.xtile.xcentre.centre_first)=$&half rise=1 td=30n
  meas tran last_at when v(xfix.xtile.xcentre.last)=$&half rise=1 td=30n
  meas tran centre_last_at when v(xfix.xtile.xcentre.centre_last)=$&half rise=1 td=30n
  let max_margin = (first_at - centre_first_at) * 1e12
  let min_margin = (last_at - centre_last_at) * 1e12
  echo "case $case: maximum margin $&max_margin ps, minimum margin $&min_margin ps"
end
.endc
.end
