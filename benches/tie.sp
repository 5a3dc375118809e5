* tie bench
* ----------------------------------------------------------------------------
* tie.sp        Equal pixels resolved to logic levels
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* All nine pixels at 0.70, then 0.95, then 1.20 V. Each level changes when
* ctrl falls and holds for 1.5 us before its release, so every line has
* settled through 20 kohm. The step cap is large because the idle setup
* dominates the run; the release edges are PWL corners, so the races start
* on a breakpoint and the truncation error sets their steps.

.include $ROOT/benches/fixture.spice
.include $ROOT/cells/tile.spice
.include $ROOT/cells/centre.spice
.csparam vdd_level = {vdd}

v_supply  supply        0 pwl(0 0 100n {vdd})
v_load    load_supply   0 pwl(0 0 100n {vdd})
v_driver  driver_supply 0 pwl(0 0 100n {vdd})

* releases at 1600, 3140 and 4680 ns, 40 ns high
v_ctrl ctrl_source 0 pwl(0 0
+ 1600n 0 1600.1n {vdd} 1640n {vdd} 1640.1n 0
+ 3140n 0 3140.1n {vdd} 3180n {vdd} 3180.1n 0
+ 4680n 0 4680.1n {vdd} 4720n {vdd} 4720.1n 0)
v_test test_source 0 0

v_pixel pixel 0 pwl(0 0.70 1641n 0.70 1642n 0.95 3181n 0.95 3182n 1.20)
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
save v(pixel) v(xfix.ctrl_tile) v(flag_max) v(flag_min)
tran 0.1n 4721n 0 20n

let half = 0.5 * vdd_level
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level
let unresolved = 0
let resolve_ns = 0

foreach release 1600 3140 4680
  let start = $release * 1e-9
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
end

print unresolved
print resolve_ns
.endc
.end
