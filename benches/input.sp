* input bench
* ----------------------------------------------------------------------------
* input.sp   Pixel input current and charge of one front end
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* One front end with its pixel input on an ideal source, so that the source
* current is the front end's own. The DC current is read at the operating
* point with ctrl low, which is the state the driver settles the line in.
* The charge of one evaluation is the integral of that current from release
* to the next release, 10 ns after ctrl falls. Its most negative value is
* the charge that the front end gives back to the line after release.

.csparam vdd_level = {vdd}
.param pixel_level=0.7

v_supply  vdd         0 {vdd}
v_ctrl    ctrl_source 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
v_pixel   pixel       0 {pixel_level}

r_ctrl    ctrl_source ctrl_drive 100
x_buffer  ctrl ctrl_drive vdd 0 sg13g2_buf_4
x_control vdd 0 ctrl 0 precharge_n evaluate control
c_precharge_n precharge_n 0 10f
c_evaluate    evaluate    0 10f

x_branch  vdd 0 pixel precharge_n evaluate 0 arrival frontend
c_arrival arrival 0 5f

.control
set num_threads=1

* DC current at 0.7 and 1.2 V, ctrl low
alterparam pixel_level=0.7
reset
op
let input_current_low_na = -i(v_pixel) * 1e9
print input_current_low_na
alterparam pixel_level=1.2
reset
op
let input_current_high_na = -i(v_pixel) * 1e9
print input_current_high_na

* charge of one evaluation at 1.2 V, then at 0.7 V; negative flows back into the line
save i(v_pixel)
tran 0.05n 50.1n 0 0.2n
let charge = integ(-i(v_pixel)) * 1e15
meas tran input_charge_cycle_high_fc find charge at=50n
meas tran input_charge_peak_high_fc min charge from=10n to=50n

alterparam pixel_level=0.7
reset
save i(v_pixel)
tran 0.05n 50.1n 0 0.2n
let charge = integ(-i(v_pixel)) * 1e15
meas tran input_charge_cycle_low_fc find charge at=50n
meas tran input_charge_peak_low_fc min charge from=10n to=50n
.endc
.end
