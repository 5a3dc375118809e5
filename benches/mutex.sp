* mutex bench
* ----------------------------------------------------------------------------
* mutex.sp      Grant delay and near-tie resolution of one arbiter
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* Each request comes through a copy of a detector's output buffer, and each
* grant drives a flip-flop D input and 5 fF as a flag does. Four events, 5 ns
* apart: request_a alone, request_b alone, request_a 1 ps ahead of request_b,
* and request_b 1 ps ahead of request_a. Every event ends with both requests
* low for 2 ns, which releases the latch.

.csparam vdd_level = {vdd}

v_supply  supply  0 {vdd}
r_supply  supply  vdd 1
v_driver  driver  0 {vdd}

v_start_a start_a 0 pwl(0 0
+ 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0
+ 11n 0 11.05n {vdd} 14n {vdd} 14.05n 0
+ 16.001n 0 16.051n {vdd} 19n {vdd} 19.05n 0)
v_start_b start_b 0 pwl(0 0
+ 6n 0 6.05n {vdd} 9n {vdd} 9.05n 0
+ 11.001n 0 11.051n {vdd} 14n {vdd} 14.05n 0
+ 16n 0 16.05n {vdd} 19n {vdd} 19.05n 0)

* request buffers, as at the end of each detector
xmp_buf_a   ready_a    start_a  driver  driver  sg13_lv_pmos w=1.5u l=0.13u
xmn_buf_a   ready_a    start_a  0       0       sg13_lv_nmos w=1.5u l=0.13u
xmp_out_a   request_a  ready_a  driver  driver  sg13_lv_pmos w=3u   l=0.13u
xmn_out_a   request_a  ready_a  0       0       sg13_lv_nmos w=1u   l=0.13u
xmp_buf_b   ready_b    start_b  driver  driver  sg13_lv_pmos w=1.5u l=0.13u
xmn_buf_b   ready_b    start_b  0       0       sg13_lv_nmos w=1.5u l=0.13u
xmp_out_b   request_b  ready_b  driver  driver  sg13_lv_pmos w=3u   l=0.13u
xmn_out_b   request_b  ready_b  0       0       sg13_lv_nmos w=1u   l=0.13u
c_request_a request_a  0 2f
c_request_b request_b  0 2f

xdut vdd 0 request_a request_b grant_a grant_b mutex

* grant loads
c_grant_a   grant_a 0 5f
c_grant_b   grant_b 0 5f
x_capture_a captured_a captured_a_n 0 grant_a driver driver 0 sg13g2_dfrbp_1
x_capture_b captured_b captured_b_n 0 grant_b driver driver 0 sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Delays run from the request to its grant, both at VDD/2. A near tie is
* sampled 2 ns after the later request: each grant must then be below 10 %
* or above 90 % of VDD, and exactly one of them high.

.control
set num_threads=1
let half = 0.5 * vdd_level
let low = 0.1 * vdd_level
let high = 0.9 * vdd_level
save v(request_a) v(request_b) v(grant_a) v(grant_b)
tran 1p 20n 0 5p

* lone requests
meas tran request_a_at when v(request_a)=$&half rise=1 td=0.5n
meas tran grant_a_at when v(grant_a)=$&half rise=1 td=0.5n
meas tran request_b_at when v(request_b)=$&half rise=1 td=5.5n
meas tran grant_b_at when v(grant_b)=$&half rise=1 td=5.5n
let delay_a = (grant_a_at - request_a_at) * 1e9
let delay_b = (grant_b_at - request_b_at) * 1e9
echo "lone request: grant_a after $&delay_a ns, grant_b after $&delay_b ns"
let delay_ns = delay_a
if delay_b > delay_a
  let delay_ns = delay_b
end
print delay_ns

* near ties
meas tran tie_a_late when v(request_b)=$&half rise=1 td=10.5n
meas tran tie_b_late when v(request_a)=$&half rise=1 td=15.5n
let sample_a = tie_a_late + 2n
let sample_b = tie_b_late + 2n
meas tran tie_a_grant_a find v(grant_a) at=$&sample_a
meas tran tie_a_grant_b find v(grant_b) at=$&sample_a
meas tran tie_b_grant_a find v(grant_a) at=$&sample_b
meas tran tie_b_grant_b find v(grant_b) at=$&sample_b
echo "request_a 1 ps ahead: grant_a $&tie_a_grant_a V, grant_b $&tie_a_grant_b V"
echo "request_b 1 ps ahead: grant_a $&tie_b_grant_a V, grant_b $&tie_b_grant_b V"
let unresolved = 0
foreach grant tie_a_grant_a tie_a_grant_b tie_b_grant_a tie_b_grant_b
  if ($grant > low) & ($grant < high)
    let unresolved = unresolved + 1
  end
end
if (tie_a_grant_a > high) = (tie_a_grant_b > high)
  let unresolved = unresolved + 1
end
if (tie_b_grant_a > high) = (tie_b_grant_b > high)
  let unresolved = unresolved + 1
end
print unresolved
.endc
.end
