* MOS-C pair
.subckt mosc_pair s p n ga gb b
* triode pair: W/L = 3.3 gives 125 uS at dV = 0.13 V (tt); 120 um2 each for gain_mismatch
xa p ga s b sky130_fd_pr__nfet_01v8_lvt w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb n gb s b sky130_fd_pr__nfet_01v8_lvt w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends mosc_pair
