* ----------------------------------------------------------------------------
* loads_array.spice   Whole front ends on every pixel line
* ----------------------------------------------------------------------------

* Benches of consecutive evaluations keep the whole load, because each load
* stops, returns its drain to 0 V and precharges again as in the array. A
* border line carries dummy front ends up to nine, which north_loads can
* leave out to show why they are needed.

.subckt line_loads load_supply vss ctrl test
+ line0 line1 line2 line3 line4 line5 line6 line7 line8
+ params: north_loads=8

x_load_control load_supply vss ctrl test load_precharge_n load_evaluate control
x_load0      load_supply vss line0 load_precharge_n load_evaluate vss load_arrival0 frontend m=8
x_load1      load_supply vss line1 load_precharge_n load_evaluate vss load_arrival1 frontend m={north_loads}
x_load2      load_supply vss line2 load_precharge_n load_evaluate vss load_arrival2 frontend m=8
x_load3      load_supply vss line3 load_precharge_n load_evaluate vss load_arrival3 frontend m=8
x_load4      load_supply vss line4 load_precharge_n load_evaluate vss load_arrival4 frontend m=8
x_load5      load_supply vss line5 load_precharge_n load_evaluate vss load_arrival5 frontend m=8
x_load6      load_supply vss line6 load_precharge_n load_evaluate vss load_arrival6 frontend m=8
x_load7      load_supply vss line7 load_precharge_n load_evaluate vss load_arrival7 frontend m=8
x_load8      load_supply vss line8 load_precharge_n load_evaluate vss load_arrival8 frontend m=8

.ends line_loads
