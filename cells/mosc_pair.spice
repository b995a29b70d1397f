* MOS-C pair
.subckt mosc_pair s p n ga gb b
* triode pair
* W/L = 3.4 keeps the conductance of the 8 um pair at the same gate lines;
* L = 5.5 um, 103 um2 a device, above the 100 um2 that gain_mismatch needs,
* with two thirds of the 8 um pair's gate capacitance at the OTRA inputs
* (stopband and the summers' margin)
xa p ga s b sky130_fd_pr__nfet_01v8_lvt w=18.7 l=5.5 ad=5.423 as=5.423 pd=37.98 ps=37.98
xb n gb s b sky130_fd_pr__nfet_01v8_lvt w=18.7 l=5.5 ad=5.423 as=5.423 pd=37.98 ps=37.98
.ends mosc_pair
