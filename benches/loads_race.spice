* ----------------------------------------------------------------------------
* loads_race.spice   Cut-down front ends on every line, one race
* ----------------------------------------------------------------------------

* Up to its arrival a line's loads discharge with the tile's own front end,
* so only their pixel devices, cascode, node and capacitors reach the line.
* line_load is that part of the extracted front end (benches/line_load.py,
* build/pex/line_load.spice). It never stops, so it serves one race from
* the precharge operating point and nothing after it. Its arrival port has
* no driver left, so it is tied to vss.

.subckt line_loads load_supply vss ctrl test
+ line0 line1 line2 line3 line4 line5 line6 line7 line8
+ params: north_loads=8

x_load_control load_supply vss ctrl test load_precharge_n load_evaluate control
x_load0      load_supply vss line0 load_precharge_n load_evaluate vss vss line_load m=8
x_load1      load_supply vss line1 load_precharge_n load_evaluate vss vss line_load m={north_loads}
x_load2      load_supply vss line2 load_precharge_n load_evaluate vss vss line_load m=8
x_load3      load_supply vss line3 load_precharge_n load_evaluate vss vss line_load m=8
x_load4      load_supply vss line4 load_precharge_n load_evaluate vss vss line_load m=8
x_load5      load_supply vss line5 load_precharge_n load_evaluate vss vss line_load m=8
x_load6      load_supply vss line6 load_precharge_n load_evaluate vss vss line_load m=8
x_load7      load_supply vss line7 load_precharge_n load_evaluate vss vss line_load m=8
x_load8      load_supply vss line8 load_precharge_n load_evaluate vss vss line_load m=8

.ends line_loads
