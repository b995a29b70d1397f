* MOS-C pair
.subckt mosc_pair s p n ga gb b
* triode pair
* W/L = 3.4 keeps the conductance of the 8 um pair at the same gate lines;
* L = 5.5 um, 103 um2 a device, above the 100 um2 that gain_mismatch needs,
* with two thirds of the 8 um pair's gate capacitance at the OTRA inputs
* (stopband and the summers' margin)
xa p ga s b sky130_fd_pr__nfet_01v8_lvt w=18.7 l=5.5 ad=2.712 as=2.712 pd=19.28 ps=19.28
xb n gb s b sky130_fd_pr__nfet_01v8_lvt w=18.7 l=5.5 ad=2.712 as=2.712 pd=19.28 ps=19.28
* Dummy ends
* The pair is drawn as one diffusion, dummy a b b a dummy, so each end
* finger sits on p with its gate on the quiet body line.
xdummy_left p b p b sky130_fd_pr__nfet_01v8_lvt w=9.35 l=5.5 ad=2.712 as=1.356 pd=19.28 ps=9.64
xdummy_right p b p b sky130_fd_pr__nfet_01v8_lvt w=9.35 l=5.5 ad=2.712 as=1.356 pd=19.28 ps=9.64
.ends mosc_pair
