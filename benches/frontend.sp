* front end bench
* ----------------------------------------------------------------------------
* frontend.sp   Discharge time of one front end
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* The pixel line sits at 1.2 V behind 20 kohm from the start, so the
* operating point already holds it there. Precharge ends at 10 ns and
* evaluate rises 1 ns later. The arrival output carries 5 fF of wire.

.csparam vdd_level = {vdd}

v_supply      supply      0 {vdd}
r_supply      supply      vdd 1
v_line        line        0 1.2
r_line        line        pixel 20k
v_precharge_n precharge_n 0 pwl(0 0 10n 0 10.05n {vdd})
v_evaluate    evaluate    0 pwl(0 0 11n 0 11.05n {vdd})
v_force       force       0 0

xdut vdd 0 pixel precharge_n evaluate force arrival frontend

c_arrival     arrival     0 5f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The discharge time runs from evaluate to arrival, both at VDD/2.

.control
set num_threads=1
let half = 0.5 * vdd_level
save v(evaluate) v(arrival) v(pixel) v(xdut.node)
tran 1p 60n 0 20p

meas tran evaluate_at when v(evaluate)=$&half rise=1
meas tran arrival_at when v(arrival)=$&half rise=1 td=10.5n
let discharge_ns = (arrival_at - evaluate_at) * 1e9
echo "evaluate to arrival: $&discharge_ns ns"
print discharge_ns
.endc
.end
