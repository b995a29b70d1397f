* Extracted core in the form that signoff writes, cut down to each OTRA's
* output devices and one load on each output
.subckt wave_core vin y3 ga gb vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 vdd vss
X0 y1 xc1_xotra_y_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=30 l=1
X1 xc1_py ga y1 vcm sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=9.35 l=5.5
X2 b21 xc1_xotra_b2_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=30 l=1
X3 xc1_nb ga b21 vcm sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=9.35 l=5.5
X4 x2 xl2_xotra_x_pull vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=24 l=0.25
X5 xl2_nx ga x2 vcm sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=9.35 l=5.5
X6 b12 xl2_xotra_b1_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=30 l=1
X7 xl2_p1 gb b12 vcm sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=9.35 l=5.5
X8 b22 xl2_xotra_b2_hlp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=20 l=0.5
X9 xl2_n2 ga b22 vcm sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=9.35 l=5.5
X10 xc3_xotra_y_miller_r y3 vss sky130_fd_pr__res_high_po_0p69 l=1
X11 xc3_ny gb y3 vcm sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=9.35 l=5.5
X12 b13 xc3_xotra_b1_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=30 l=1
X13 xc3_pb ga b13 vcm sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=9.35 l=5.5
C0 y1 vss 12.5f
C1 y1 xc1_xotra_y_gain 0.8f
C2 y3 xc3_xotra_y_miller_r
+ 0.3f
.ends
