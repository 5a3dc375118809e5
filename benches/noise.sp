* noise bench
* ----------------------------------------------------------------------------
* noise.sp   Discharge current noise of one front end, referred to the pixel
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the noise of a race is
* estimated from .noise at one operating point of the discharge. The node is
* held at 0.9 V, between VDD and the trip, by a source whose current is the
* discharge current, and a transresistance turns that current into the
* output. The sense node is held low as well, because at DC the threshold
* pMOS would otherwise fire the stage and open the stop. Referred to the pixel, the noise is integrated up to 1/(2T), the
* noise bandwidth of a current integrated over the discharge time T (about
* 7.5 ns at 1.2 V and 19 ns at 0.7 V, typical), from 1 kHz, because slower
* drift acts as an offset that the exact comparison of neighbours shares.

.param pixel_level=1.2

v_supply  vdd         0 {vdd}
v_pixel   pixel       0 dc {pixel_level} ac 1
v_pre     precharge_n 0 {vdd}
v_eval    evaluate    0 {vdd}

x_branch  vdd 0 pixel precharge_n evaluate 0 arrival frontend
c_arrival arrival 0 5f

v_hold    x_branch.node  0 0.9
v_sense   x_branch.sense 0 0
h_current out 0 v_hold 1e6

.control
set num_threads=1

alterparam pixel_level=1.2
reset
op
let discharge_high_ua = -i(v_hold) * 1e6
print discharge_high_ua
noise v(out) v_pixel dec 20 1k 67Meg
let noise_high_uv = inoise_total * 1e6
print noise_high_uv

alterparam pixel_level=0.7
reset
op
let discharge_low_ua = -i(v_hold) * 1e6
print discharge_low_ua
noise v(out) v_pixel dec 20 1k 26Meg
let noise_low_uv = inoise_total * 1e6
print noise_low_uv
.endc
.end
