* Output buffer
.subckt out_buffer inp inn out ib vdd vss

* Bias
* 10 uA at Vov 0.19 V, L = 2 for mirror accuracy
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of the diode, 10 uA into the PMOS diode
xbias_sink pbias ib vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA at Vov 0.12 V, low for tail headroom at 1.62 V
xbias_load pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=2 ad=13.92 as=13.92 pd=97.16 ps=97.16

* Input stage
* four times the PMOS diode, 42 uA
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=8 ad=55.68 as=55.68 pd=388.64 ps=388.64
* Tie the pair's well to vdd, not to tail. In the fast hot corner the body effect raises Vsg by about 0.19 V, which keeps the pair saturated at the 0.34 V input peak.
* 20 uA in weak inversion for 340 uS, 160 um2 for offset, L = 1 for low drain capacitance
xin_neg mirror inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64
xin_pos first inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64
* 20 uA at Vov 0.19 V, 36 um2 for offset, low Vgs for pair headroom
xload_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=3 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xload first mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=3 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74

* Output stage
* The sink uses L = 1 rather than the load's L = 3 to keep capacitance off the first-stage output. Its width matches its Vgs to the load's at 77 uA, and the first-stage gain divides the residual to 0.3 mV of offset or less across corners.
* 77 uA at Vov 0.15 V, gm 0.85 mS for the output pole
xout_sink out first vss vss sky130_fd_pr__nfet_01v8_lvt w=21 l=1 nf=7 ad=6.09 as=6.09 pd=46.06 ps=46.06
* seven times the PMOS diode, 77 uA against the 16 uA peak load current
xout_source out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=336 l=2 nf=14 ad=97.44 as=97.44 pd=680.12 ps=680.12

* Miller compensation
* 5.3 kOhm, above 1/gm of the sink, puts a left-half-plane zero near the output pole
xzero first comp vss sky130_fd_pr__res_high_po w=1.41 l=22
* 1.26 pF for 60 degrees or more into 2 pF and 10 kohm with the bias block's
* current, which is 13.5 uA at fast_hot
xcomp comp out sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* Wire loads
cwfirst first vss 5f
cwout out vss 10f

.ends out_buffer
