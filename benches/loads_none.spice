* ----------------------------------------------------------------------------
* loads_none.spice   Pixel lines without neighbouring front ends
* ----------------------------------------------------------------------------

* Test mode keeps every evaluate switch off, so no front end moves a pixel
* line and the test-mode bench leaves the loads out.

.subckt line_loads load_supply vss ctrl test
+ line0 line1 line2 line3 line4 line5 line6 line7 line8
+ params: north_loads=8
.ends line_loads
