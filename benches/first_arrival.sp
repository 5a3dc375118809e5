* first arrival bench
* ----------------------------------------------------------------------------
* first_arrival.sp   Single-input delays of the first-arrival detector
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Setup
* ----------------------------------------------------------------------------
* Each input is driven through a copy of a front end's last two buffer
* stages and carries 5 fF of wire. The outputs drive one mutex and 2 fF.
* Nine events, 5 ns apart: arrival1 to arrival8 rise alone in turn, then
* the centre. Every input falls again 2 ns after it rose.

.include $ROOT/cells/mutex.spice
.csparam vdd_level = {vdd}

v_supply  supply  0 {vdd}
r_supply  supply  vdd 1
v_driver  driver  0 {vdd}

v_start1 start1 0 pwl(0 0
+ 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
v_start2 start2 0 pwl(0 0
+ 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0)
v_start3 start3 0 pwl(0 0
+ 11n 0 11.05n {vdd} 13n {vdd} 13.05n 0)
v_start4 start4 0 pwl(0 0
+ 16n 0 16.05n {vdd} 18n {vdd} 18.05n 0)
v_start5 start5 0 pwl(0 0
+ 21n 0 21.05n {vdd} 23n {vdd} 23.05n 0)
v_start6 start6 0 pwl(0 0
+ 26n 0 26.05n {vdd} 28n {vdd} 28.05n 0)
v_start7 start7 0 pwl(0 0
+ 31n 0 31.05n {vdd} 33n {vdd} 33.05n 0)
v_start8 start8 0 pwl(0 0
+ 36n 0 36.05n {vdd} 38n {vdd} 38.05n 0)
v_start9 start9 0 pwl(0 0
+ 41n 0 41.05n {vdd} 43n {vdd} 43.05n 0)

* input drivers, as at the end of each front end
xmp_stage1  falling1  start1    driver driver sg13_lv_pmos w=3u l=0.13u ng=2
xmn_stage1  falling1  start1    0      0      sg13_lv_nmos w=1.5u l=0.13u ng=2
xmp_drive1  arrival1  falling1  driver driver sg13_lv_pmos w=6u l=0.13u ng=2
xmn_drive1  arrival1  falling1  0      0      sg13_lv_nmos w=3u l=0.13u ng=2
c_wire1     arrival1  0 5f
xmp_stage2  falling2  start2    driver driver sg13_lv_pmos w=3u l=0.13u ng=2
xmn_stage2  falling2  start2    0      0      sg13_lv_nmos w=1.5u l=0.13u ng=2
xmp_drive2  arrival2  falling2  driver driver sg13_lv_pmos w=6u l=0.13u ng=2
xmn_drive2  arrival2  falling2  0      0      sg13_lv_nmos w=3u l=0.13u ng=2
c_wire2     arrival2  0 5f
xmp_stage3  falling3  start3    driver driver sg13_lv_pmos w=3u l=0.13u ng=2
xmn_stage3  falling3  start3    0      0      sg13_lv_nmos w=1.5u l=0.13u ng=2
xmp_drive3  arrival3  falling3  driver driver sg13_lv_pmos w=6u l=0.13u ng=2
xmn_drive3  arrival3  falling3  0      0      sg13_lv_nmos w=3u l=0.13u ng=2
c_wire3     arrival3  0 5f
xmp_stage4  falling4  start4    driver driver sg13_lv_pmos w=3u l=0.13u ng=2
xmn_stage4  falling4  start4    0      0      sg13_lv_nmos w=1.5u l=0.13u ng=2
xmp_drive4  arrival4  falling4  driver driver sg13_lv_pmos w=6u l=0.13u ng=2
xmn_drive4  arrival4  falling4  0      0      sg13_lv_nmos w=3u l=0.13u ng=2
c_wire4     arrival4  0 5f
xmp_stage5  falling5  start5    driver driver sg13_lv_pmos w=3u l=0.13u ng=2
xmn_stage5  falling5  start5    0      0      sg13_lv_nmos w=1.5u l=0.13u ng=2
xmp_drive5  arrival5  falling5  driver driver sg13_lv_pmos w=6u l=0.13u ng=2
xmn_drive5  arrival5  falling5  0      0      sg13_lv_nmos w=3u l=0.13u ng=2
c_wire5     arrival5  0 5f
xmp_stage6  falling6  start6    driver driver sg13_lv_pmos w=3u l=0.13u ng=2
xmn_stage6  falling6  start6    0      0      sg13_lv_nmos w=1.5u l=0.13u ng=2
xmp_drive6  arrival6  falling6  driver driver sg13_lv_pmos w=6u l=0.13u ng=2
xmn_drive6  arrival6  falling6  0      0      sg13_lv_nmos w=3u l=0.13u ng=2
c_wire6     arrival6  0 5f
xmp_stage7  falling7  start7    driver driver sg13_lv_pmos w=3u l=0.13u ng=2
xmn_stage7  falling7  start7    0      0      sg13_lv_nmos w=1.5u l=0.13u ng=2
xmp_drive7  arrival7  falling7  driver driver sg13_lv_pmos w=6u l=0.13u ng=2
xmn_drive7  arrival7  falling7  0      0      sg13_lv_nmos w=3u l=0.13u ng=2
c_wire7     arrival7  0 5f
xmp_stage8  falling8  start8    driver driver sg13_lv_pmos w=3u l=0.13u ng=2
xmn_stage8  falling8  start8    0      0      sg13_lv_nmos w=1.5u l=0.13u ng=2
xmp_drive8  arrival8  falling8  driver driver sg13_lv_pmos w=6u l=0.13u ng=2
xmn_drive8  arrival8  falling8  0      0      sg13_lv_nmos w=3u l=0.13u ng=2
c_wire8     arrival8  0 5f
xmp_stage9  falling9  start9    driver driver sg13_lv_pmos w=3u l=0.13u ng=2
xmn_stage9  falling9  start9    0      0      sg13_lv_nmos w=1.5u l=0.13u ng=2
xmp_drive9  centre    falling9  driver driver sg13_lv_pmos w=6u l=0.13u ng=2
xmn_drive9  centre    falling9  0      0      sg13_lv_nmos w=3u l=0.13u ng=2
c_wire9     centre    0 5f

xdut vdd 0 arrival1 arrival2 arrival3 arrival4 arrival5 arrival6 arrival7 arrival8
+ centre first centre_first first_arrival

* output loads
xload driver 0 centre_first first grant_centre grant_neighbour mutex
c_first        first 0 2f
c_centre_first centre_first 0 2f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Each delay runs from the input that rises to the detector output at VDD/2.
* The figure is the slowest of the nine paths; the log lists them all.

.control
set num_threads=1
let half = 0.5 * vdd_level
save v(arrival1) v(arrival2) v(arrival3) v(arrival4) v(arrival5) v(arrival6) v(arrival7) v(arrival8) v(centre) v(first) v(centre_first)
tran 1p 45n 0 5p

let delay_ns = 0
let fastest_ns = 1
foreach k 1 2 3 4 5 6 7 8
  let start = ($k - 1) * 5n + 0.5n
  meas tran input_at_$k when v(arrival$k)=$&half rise=1 td=$&start
  meas tran output_at_$k when v(first)=$&half rise=1 td=$&start
  let path = (output_at_$k - input_at_$k) * 1e9
  echo "arrival$k to first: $&path ns"
  if path > delay_ns
    let delay_ns = path
  end
  if path < fastest_ns
    let fastest_ns = path
  end
end
let spread_ps = (delay_ns - fastest_ns) * 1000
meas tran centre_at when v(centre)=$&half rise=1 td=40.5n
meas tran replica_at when v(centre_first)=$&half rise=1 td=40.5n
let replica_ns = (replica_at - centre_at) * 1e9
echo "centre to centre_first: $&replica_ns ns"
if replica_ns > delay_ns
  let delay_ns = replica_ns
end
print spread_ps
print delay_ns
.endc
.end
