* Output buffer
.subckt out_buffer inp inn out ib vdd vss

* Bias
* four units take ib, 2.45 uA each at tt; L = 4 against channel-length modulation
xbias_diode_a ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_diode_b ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_diode_c ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_diode_d ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one unit, a quarter of ib into the PMOS diode
xbias_sink pbias ib vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.5 uA at Vdsat 0.13 V (tt), L = 3 so that the copies hold their ratio at every corner
xbias_load pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=3 nf=2 ad=5.22 as=5.22 pd=37.16 ps=37.16

* Input stage
* 15 times the PMOS diode, 38 uA at tt
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=270 l=3 nf=30 ad=78.3 as=78.3 pd=557.4 ps=557.4
* Tie the pair's well to vdd, not to tail. In the fast hot corner the body effect raises Vsg by about 0.19 V, which keeps the pair saturated at the 0.34 V input peak.
* 19 uA in weak inversion for 315 uS, 160 um2 for offset, L = 1 for low drain capacitance
xin_neg mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64
xin_pos first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64
* Degenerate the mirror rather than raise its Vgs. The kit's nfet_01v8_lvt makes
* about 1.8 times the long-channel thermal noise, and 3 kOhm under each source
* takes 58 mV of the node voltage for less noise than a narrower device would.
* Vdsat 0.09 V at 19 uA, the mirror node at 0.61 V (tt)
xload_diode mirror mirror sdiode vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=3 ad=5.22 as=5.22 pd=37.74 ps=37.74
xload first mirror sload vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 nf=3 ad=5.22 as=5.22 pd=37.74 ps=37.74
xdegen_diode sdiode vss vss sky130_fd_pr__res_high_po w=1.41 l=12
xdegen_load sload vss vss sky130_fd_pr__res_high_po w=1.41 l=12

* Output stage
* L = 0.5 keeps its gate capacitance off the first-stage output. Its width sets
* its Vgs at 56 uA within 17 mV of the mirror node at every corner, and the
* first stage's gain divides that to 0.5 mV of offset or less.
* gm 0.84 mS at tt for the output pole
xout_sink out first vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
* 21.5 times the PMOS diode, 56 uA at tt and 41 uA at slow_cold against the 17 uA peak load current
xout_source out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=387 l=3 nf=43 ad=112.23 as=112.23 pd=798.94 ps=798.94

* Miller compensation
* 5.3 kOhm, above 1/gm of the sink, puts a left-half-plane zero near the output pole
xzero first comp vss sky130_fd_pr__res_high_po w=1.41 l=22
* 0.9 pF, small for loop gain at 2 MHz (THD at slow_cold) yet 60 degrees or more at fast_hot
xcomp comp out sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* Wire loads
cwfirst first vss 5f
cwout out vss 10f

.ends out_buffer
