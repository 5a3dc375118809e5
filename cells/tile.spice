* ----------------------------------------------------------------------------
* tile.spice   MONARC 3x3 local-extremum tile
* ----------------------------------------------------------------------------

.param arrival_wire=1

.subckt tile vdd vss
+ pixel0 pixel1 pixel2 pixel3 pixel4 pixel5 pixel6 pixel7 pixel8
+ ctrl test
+ force0 force1 force2 force3 force4 force5 force6 force7 force8
+ flag_max flag_min

xcontrol  vdd vss ctrl test precharge_n evaluate control

* neighbours, clockwise from north
xfront1   vdd vss pixel1 precharge_n evaluate force1 arrival1 frontend
xfront2   vdd vss pixel2 precharge_n evaluate force2 arrival2 frontend
xfront3   vdd vss pixel3 precharge_n evaluate force3 arrival3 frontend
xfront4   vdd vss pixel4 precharge_n evaluate force4 arrival4 frontend
xfront5   vdd vss pixel5 precharge_n evaluate force5 arrival5 frontend
xfront6   vdd vss pixel6 precharge_n evaluate force6 arrival6 frontend
xfront7   vdd vss pixel7 precharge_n evaluate force7 arrival7 frontend
xfront8   vdd vss pixel8 precharge_n evaluate force8 arrival8 frontend

xcentre   vdd vss pixel0 precharge_n evaluate force0
+         arrival1 arrival2 arrival3 arrival4 arrival5 arrival6 arrival7 arrival8
+         flag_max flag_min centre

* estimated wire loads
c_precharge_n  precharge_n vss 10f
c_evaluate     evaluate    vss 10f

* Each neighbour's arrival wire is made up to the 28.8 fF that the centre's
* own arrival carries inside the extracted centre cell, less what its input
* net already carries there, so that all nine branches see one load. A deck
* of the schematic view, whose centre has no wire, sets arrival_wire to 0.
c_arrival1     arrival1    vss {arrival_wire*12.33f}
c_arrival2     arrival2    vss {arrival_wire*11.11f}
c_arrival3     arrival3    vss {arrival_wire*12.62f}
c_arrival4     arrival4    vss {arrival_wire*12.22f}
c_arrival5     arrival5    vss {arrival_wire*10.55f}
c_arrival6     arrival6    vss {arrival_wire*10.14f}
c_arrival7     arrival7    vss {arrival_wire*11.23f}
c_arrival8     arrival8    vss {arrival_wire*11.66f}

.ends tile
