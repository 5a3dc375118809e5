* discharge bench
* ----------------------------------------------------------------------------
* discharge.sp  Branch discharge time on a loaded pixel line
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* One front end on a pixel line of the array (20 kohm, 10 fF, eight more
* front ends), driven by a control block behind a kit buffer. The time from
* the evaluate edge to the arrival is recorded at 0.7 and 1.2 V.

.csparam vdd_level = {vdd}
.param pixel_level=0.7

v_supply  vdd         0 pwl(0 0 10n {vdd})
v_ctrl    ctrl_source 0 pwl(0 0 30n 0 30.1n {vdd} 70n {vdd} 70.1n 0)
v_pixel   source      0 {pixel_level}

r_ctrl    ctrl_source ctrl_drive 100
x_buffer  ctrl ctrl_drive vdd 0 sg13g2_buf_4
x_control vdd 0 ctrl 0 precharge_n evaluate control
c_precharge_n precharge_n 0 10f
c_evaluate    evaluate    0 10f

r_line    source line 20k
c_line    line   0    10f
x_branch  vdd 0 line precharge_n evaluate 0 arrival frontend
x_others  vdd 0 line precharge_n evaluate 0 others frontend m=8
c_arrival arrival 0 5f

.control
set num_threads=1
foreach level 0.7 1.2
  alterparam pixel_level=$level
  reset
  save v(evaluate) v(arrival)
  tran 0.2n 70n
  let half = 0.5 * vdd_level
  meas tran released when v(evaluate)=$&half rise=1
  meas tran arrived when v(arrival)=$&half rise=1
  let crossing = (arrived - released) * 1e9
  echo "pixel $level V: arrival $&crossing ns after release"
end
.endc
.end
