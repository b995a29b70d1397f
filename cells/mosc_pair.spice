* MOS-C pair
.subckt mosc_pair s p n ga gb b
* triode pair
* W/L = 3.4 gives 202 uS at dV = 0.207 V and Vb = 1.167 V (tt); 218 um2 each for gain_mismatch
xa p ga s b sky130_fd_pr__nfet_01v8_lvt w=27.2 l=8 ad=7.888 as=7.888 pd=54.98 ps=54.98
xb n gb s b sky130_fd_pr__nfet_01v8_lvt w=27.2 l=8 ad=7.888 as=7.888 pd=54.98 ps=54.98
.ends mosc_pair
