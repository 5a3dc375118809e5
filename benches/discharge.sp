* discharge bench
* ----------------------------------------------------------------------------
* discharge.sp  Branch discharge time on a loaded pixel line
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* One front end on a pixel line of the array (20 kohm, 10 fF, eight more
* front ends), driven by a control block behind a kit buffer. The time from
* the evaluate edge to the arrival is recorded at 0.7 and 1.2 V, after 1 us
* with ctrl low so that the line has settled through 20 kohm.

.csparam vdd_level = {vdd}
.param pixel_level=0.7

v_supply  vdd         0 pwl(0 0 10n {vdd})
v_ctrl    ctrl_source 0 pwl(0 0 1000n 0 1000.1n {vdd} 1040n {vdd} 1040.1n 0)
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
let half = 0.5 * vdd_level

* 0.7 V
alterparam pixel_level=0.7
reset
save v(evaluate) v(arrival)
tran 0.2n 1040n 0 2n
meas tran crossing_low trig v(evaluate) val=$&half rise=1 targ v(arrival) val=$&half rise=1
let low_ns = crossing_low * 1e9
set low = "$&low_ns"

* 1.2 V
alterparam pixel_level=1.2
reset
save v(evaluate) v(arrival)
tran 0.2n 1040n 0 2n
meas tran crossing_high trig v(evaluate) val=$&half rise=1 targ v(arrival) val=$&half rise=1
let discharge_high_ns = crossing_high * 1e9
let discharge_low_ns = $low
echo "pixel 0.7 V: arrival $&discharge_low_ns ns after release"
echo "pixel 1.2 V: arrival $&discharge_high_ns ns after release"
print discharge_low_ns discharge_high_ns
.endc
.end
