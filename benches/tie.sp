* tie bench
* ----------------------------------------------------------------------------
* tie.sp        Equal pixels resolved to logic levels
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* All nine pixels at 0.70, then 0.95, then 1.20 V, one run each. Each run
* starts from the precharge operating point, where every line is settled
* through 20 kohm, and releases at 5 ns.

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/loads_race.spice
.include $ROOT/build/pex/line_load.spice
.include $ROOT/cells/tile.spice
.include $ROOT/cells/centre.spice
.csparam vdd_level = {vdd}
.param level=0.70

v_supply  supply        0 {vdd}
v_load    load_supply   0 {vdd}
v_driver  driver_supply 0 {vdd}

* release at 5 ns, 40 ns high
v_ctrl ctrl_source 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0)
v_test test_source 0 0

v_pixel pixel 0 {level}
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
+ pixel pixel pixel pixel pixel pixel pixel pixel pixel
+ ctrl_source test_source
+ force_source0 force_source1 force_source2 force_source3 force_source4
+ force_source5 force_source6 force_source7 force_source8
+ flag_max flag_min fixture

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each flag's resolution time runs from the tile's ctrl pin at VDD/2 to the
* last point at which the flag is away from its final logic level, so a
* flag that stays low all through counts as resolved at once. A flag that
* is between 10 % and 90 % of VDD 1 ns before ctrl falls, or that settles
* more than 30 ns after ctrl rises, is unresolved.

.control
set num_threads=1
set unresolved_count = 0
set resolve_time = 0

foreach setting 0.70 0.95 1.20
  alterparam level=$setting
  reset
  save v(pixel) v(xfix.ctrl_tile) v(flag_max) v(flag_min)
  tran 0.1n 45.1n 0 0.5n
  let half = 0.5 * vdd_level
  let high = 0.9 * vdd_level
  let low = 0.1 * vdd_level
  let unresolved = $unresolved_count
  let resolve_ns = $resolve_time
  let start = 5e-9
  let read = start + 39e-9
  meas tran level find v(pixel) at=$&start
  meas tran ctrl_up when v(xfix.ctrl_tile)=half rise=1 from=$&start to=$&read
  let inside = (time ge ctrl_up) * (time le read)

  foreach flag flag_max flag_min
    meas tran final find v($flag) at=$&read
    if final gt high
      let away = inside * (v($flag) lt high)
      set state = set
    else
      let away = inside * (v($flag) gt low)
      set state = clear
    end
    let last_away = vecmax(away * time)
    let took = 0
    if last_away gt ctrl_up
      let took = (last_away - ctrl_up) * 1e9
    end
    if (final gt low) and (final lt high)
      let took = (read - ctrl_up) * 1e9
      set state = unresolved
    end
    if took gt 30
      let unresolved = unresolved + 1
    end
    if took gt resolve_ns
      let resolve_ns = took
    end
    echo "pixels at $&level V: $flag $state, at its level $&took ns after ctrl"
  end
  set unresolved_count = "$&unresolved"
  set resolve_time = "$&resolve_ns"
end

print unresolved
print resolve_ns
.endc
.end
