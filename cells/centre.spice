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

.ends centre
