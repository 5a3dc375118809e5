* ----------------------------------------------------------------------------
* centre.spice   Centre cell: branch, detectors and arbiters
* ----------------------------------------------------------------------------

.subckt centre vdd vss pixel precharge_n evaluate force
+ arrival1 arrival2 arrival3 arrival4 arrival5 arrival6 arrival7 arrival8
+ flag_max flag_min

* centre branch
xfront      vdd vss pixel precharge_n evaluate force arrival0 frontend

* arrival detectors
xfirst      vdd vss arrival1 arrival2 arrival3 arrival4 arrival5 arrival6
+           arrival7 arrival8 arrival0 first centre_first first_arrival
xlast       vdd vss arrival1 arrival2 arrival3 arrival4 arrival5 arrival6
+           arrival7 arrival8 arrival0 last centre_last last_arrival

* arbiters
xmutex_max  vdd vss centre_first first flag_max  beaten_max mutex
xmutex_min  vdd vss centre_last  last  beaten_min flag_min  mutex

* estimated wire loads
c_arrival0      arrival0     vss 5f
c_first         first        vss 2f
c_centre_first  centre_first vss 2f
c_last          last         vss 2f
c_centre_last   centre_last  vss 2f
c_beaten_max    beaten_max   vss 2f
c_beaten_min    beaten_min   vss 2f

.ends centre
