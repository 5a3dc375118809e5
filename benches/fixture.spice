* ----------------------------------------------------------------------------
* fixture.spice   Array surroundings of one tile for the benches
* ----------------------------------------------------------------------------

.subckt fixture supply load_supply driver_supply vss
+ pixel_source0 pixel_source1 pixel_source2 pixel_source3 pixel_source4 pixel_source5 pixel_source6 pixel_source7 pixel_source8
+ ctrl_source test_source
+ force_source0 force_source1 force_source2 force_source3 force_source4 force_source5 force_source6 force_source7 force_source8
+ flag_max flag_min
+ params: north_loads=8

* tile supply
* A 0 V source, not a resistor: 1 ohm here stopped 0.7 V races with "timestep
* too small" on vdd once the tile was extracted.
v_supply_meter supply vdd 0

* the tile
xtile vdd vss line0 line1 line2 line3 line4 line5 line6 line7 line8
+     ctrl_tile test force0 force1 force2 force3 force4 force5 force6 force7 force8
+     flag_max flag_min tile

* control inputs through kit buffers
r_ctrl        ctrl_source  ctrl_drive   100
x_ctrl_buffer ctrl   ctrl_drive   driver_supply vss sg13g2_buf_4
r_test        test_source  test_drive   100
x_test_buffer test   test_drive   driver_supply vss sg13g2_buf_2
r_force0      force_source0 force_drive0 100
x_force0      force0 force_drive0 driver_supply vss sg13g2_buf_1
r_force1      force_source1 force_drive1 100
x_force1      force1 force_drive1 driver_supply vss sg13g2_buf_1
r_force2      force_source2 force_drive2 100
x_force2      force2 force_drive2 driver_supply vss sg13g2_buf_1
r_force3      force_source3 force_drive3 100
x_force3      force3 force_drive3 driver_supply vss sg13g2_buf_1
r_force4      force_source4 force_drive4 100
x_force4      force4 force_drive4 driver_supply vss sg13g2_buf_1
r_force5      force_source5 force_drive5 100
x_force5      force5 force_drive5 driver_supply vss sg13g2_buf_1
r_force6      force_source6 force_drive6 100
x_force6      force6 force_drive6 driver_supply vss sg13g2_buf_1
r_force7      force_source7 force_drive7 100
x_force7      force7 force_drive7 driver_supply vss sg13g2_buf_1
r_force8      force_source8 force_drive8 100
x_force8      force8 force_drive8 driver_supply vss sg13g2_buf_1

* tile's own share of ctrl, for its energy
v_ctrl_meter  ctrl ctrl_tile 0

* pixel lines, 20 kohm driver and 10 fF of line
r_pixel0     pixel_source0 line0 20k
c_line0      line0 vss 10f
r_pixel1     pixel_source1 line1 20k
c_line1      line1 vss 10f
r_pixel2     pixel_source2 line2 20k
c_line2      line2 vss 10f
r_pixel3     pixel_source3 line3 20k
c_line3      line3 vss 10f
r_pixel4     pixel_source4 line4 20k
c_line4      line4 vss 10f
r_pixel5     pixel_source5 line5 20k
c_line5      line5 vss 10f
r_pixel6     pixel_source6 line6 20k
c_line6      line6 vss 10f
r_pixel7     pixel_source7 line7 20k
c_line7      line7 vss 10f
r_pixel8     pixel_source8 line8 20k
c_line8      line8 vss 10f

* the eight other front ends on each line, as in the array
* The deck includes one of the load files: whole front ends
* (loads_array.spice), the cut-down race loads (loads_race.spice) or none
* (loads_none.spice).
x_loads load_supply vss ctrl test line0 line1 line2 line3 line4 line5 line6 line7 line8
+       line_loads north_loads={north_loads}

* flag loads
c_flag_max    flag_max vss 5f
c_flag_min    flag_min vss 5f
x_capture_max captured_max captured_max_n vss flag_max driver_supply driver_supply vss sg13g2_dfrbp_1
x_capture_min captured_min captured_min_n vss flag_min driver_supply driver_supply vss sg13g2_dfrbp_1

.ends fixture
