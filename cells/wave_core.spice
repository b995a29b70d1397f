* Wave filter core
.subckt wave_core vin y3 ga gb vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* Ladder: shunt C1, series L2, shunt C3
* The reflected wave b1 of the first section is the complementary
* high-pass and is not built.
xc1 vin b12 y1 b21 ga gb vcm ib0 ib1 vdd vss wave_c1
xl2 b21 b13 x2 b12 b22 ga gb vcm ib2 ib3 ib4 vdd vss wave_l2
xc3 b22 y3 b13 ga gb vcm ib5 ib6 vdd vss wave_c3
.ends wave_core
