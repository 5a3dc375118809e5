* centre bench
* ----------------------------------------------------------------------------
* centre.sp     Flags of the centre cell against early and late neighbours
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* The centre's pixel sits at 1.2 V behind 20 kohm, settled in the operating
* point. The tile's control block drives precharge_n and evaluate, loaded
* as by eight more front ends, and ctrl releases the evaluation at 1 ns. The
* neighbour inputs come from ideal sources with 30 ps edges, timed by their
* midpoints (t1 to t8). Each flag drives a flip-flop D input and 5 fF.
*
* A first transient with the neighbours held low gives the centre's own
* arrival at VDD/2. Four more, each from the operating point again, put
* every neighbour 80 ps before or after it:
*
*   case   early        late         flag_max  flag_min
*   1      none         all          high      low
*   2      all          none         low       high
*   3      arrival5     the others   low       low
*   4      the others   arrival4     low       low

.include $ROOT/cells/control.spice
.csparam vdd_level = {vdd}
.param t1=1 t2=1 t3=1 t4=1 t5=1 t6=1 t7=1 t8=1
.param edge=30p

v_supply  supply    0 {vdd}
r_supply  supply    vdd 1
v_driver  driver    0 {vdd}
v_line    line      0 1.2
r_line    line      pixel 20k
v_ctrl    ctrl      0 pwl(0 0 1n 0 1.05n {vdd})
v_test    test      0 0
v_force   force     0 0

* control block, with the gates of the other eight front ends and the wire
* Each line carries 54 fF: eight ninths of the 50 fF of front-end gates that
* control.spice counts on each line, and its 10 fF of wire.
xcontrol  vdd 0 ctrl test precharge_n evaluate control
c_precharge_n precharge_n 0 54f
c_evaluate    evaluate    0 54f

* neighbour arrivals
v_arrival1 arrival1 0 pwl(0 0 {t1 - edge / 2} 0 {t1 + edge / 2} {vdd})
v_arrival2 arrival2 0 pwl(0 0 {t2 - edge / 2} 0 {t2 + edge / 2} {vdd})
v_arrival3 arrival3 0 pwl(0 0 {t3 - edge / 2} 0 {t3 + edge / 2} {vdd})
v_arrival4 arrival4 0 pwl(0 0 {t4 - edge / 2} 0 {t4 + edge / 2} {vdd})
v_arrival5 arrival5 0 pwl(0 0 {t5 - edge / 2} 0 {t5 + edge / 2} {vdd})
v_arrival6 arrival6 0 pwl(0 0 {t6 - edge / 2} 0 {t6 + edge / 2} {vdd})
v_arrival7 arrival7 0 pwl(0 0 {t7 - edge / 2} 0 {t7 + edge / 2} {vdd})
v_arrival8 arrival8 0 pwl(0 0 {t8 - edge / 2} 0 {t8 + edge / 2} {vdd})

xdut vdd 0 pixel precharge_n evaluate force
+ arrival1 arrival2 arrival3 arrival4 arrival5 arrival6 arrival7 arrival8
+ flag_max flag_min centre

* flag loads
c_flag_max  flag_max 0 5f
c_flag_min  flag_min 0 5f
x_capture_max captured_max captured_max_n 0 flag_max driver driver 0 sg13g2_dfrbp_1
x_capture_min captured_min captured_min_n 0 flag_min driver driver 0 sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Flags are read 2 ns after the later of the centre and its neighbours. A
* flag is wrong when it is not above 90 % of VDD where it must be high, or
* not below 10 % where it must be low. The flag delay runs from the deciding
* edge (the centre in case 1, the neighbours in case 2) to the flag,
* both at VDD/2.

.control
set num_threads=1
let half = 0.5 * vdd_level
let low = 0.1 * vdd_level
let high = 0.9 * vdd_level

* The neighbours stand 80 ps off. In runs 40 ps off on the extracted cell, a
* lone early neighbour reached first 42 to 52 ps behind the centre's replica
* path, and a lone late one reached last up to 59 ps ahead of it (slow), so
* cases 3 and 4 would have measured the detectors' known skew rather than
* the assembled cell.
let apart = 80p

* centre alone
save v(xdut.arrival0)
tran 1p 20n 0 0.1n
meas tran centre_at when v(xdut.arrival0)=$&half rise=1
let early_at = centre_at - apart
let late_at = centre_at + apart
let sample_at = late_at + 2n
let stop_at = sample_at + 0.1n
let centre_ns = centre_at * 1e9
echo "centre arrival $&centre_ns ns"
set early = "$&early_at"
set late = "$&late_at"
set sample = "$&sample_at"
set stop = "$&stop_at"

set wrong_sum = "0"
set delay_sum = ""
foreach n 1 2 3 4
  foreach k 1 2 3 4 5 6 7 8
    let is_early = ($n eq 2) | (($n eq 3) & ($k eq 5)) | (($n eq 4) & ($k ne 4))
    if is_early
      alterparam t$k=$early
    else
      alterparam t$k=$late
    end
  end
  reset
  save v(xdut.arrival0) v(flag_max) v(flag_min)
  tran 1p $stop 0 0.1n
  meas tran max_level find v(flag_max) at=$sample
  meas tran min_level find v(flag_min) at=$sample
  let expect_max = $n eq 1
  let expect_min = $n eq 2
  let case_wrong = expect_max * (max_level lt high) + (1 - expect_max) * (max_level gt low)
  let case_wrong = case_wrong + expect_min * (min_level lt high) + (1 - expect_min) * (min_level gt low)
  echo "case $n: flag_max $&max_level V, flag_min $&min_level V, $&case_wrong wrong"
  set wrong_sum = "$wrong_sum + $&case_wrong"
  if ($n eq 1) & (max_level gt high)
    meas tran decided_at when v(xdut.arrival0)=$&half rise=1
    meas tran flag_at when v(flag_max)=$&half rise=1
    let case_delay = (flag_at - decided_at) * 1e9
    set delay_sum = "$delay_sum $&case_delay"
  end
  if ($n eq 2) & (min_level gt high)
    meas tran flag_at when v(flag_min)=$&half rise=1
    let case_delay = (flag_at - $early) * 1e9
    set delay_sum = "$delay_sum $&case_delay"
  end
end

let wrong_flags = $wrong_sum
let flag_delay_ns = 0
foreach value $delay_sum
  if $value gt flag_delay_ns
    let flag_delay_ns = $value
  end
end
print wrong_flags
print flag_delay_ns
.endc
.end
