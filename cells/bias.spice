* Constant-gm bias
.subckt bias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss

* PMOS mirror
* 4.9 uA per branch at Vdsat 0.15 V (tt), L = 2 for output resistance and supply rejection
xmp1 left pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 right pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascodes near weak inversion, Vdsat 0.07 V at tt and 0.10 V at fast_hot
xmc1 ncas pcas left vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmc2 pgate pcas right vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 22 kOhm, 0.11 V at 4.9 uA, splits the fast_hot headroom between mirror and cascode
xrb pgate pcas vss sky130_fd_pr__res_high_po w=0.69 l=45

* NMOS pair
* The cascodes hold both pair drains near 0.2 V. Without them the right
* drain follows vdd and the current moves 18 %/V with the supply.
* 48 kOhm, 0.24 V at 5 uA sets the pair drains
xr2 ncas ngate vss sky130_fd_pr__res_high_po w=0.69 l=100
* pair width at L = 1, Vgs close to the pair
xmnc1 ngate ncas nleft vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnc2 pcas ncas nright vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* unit device, L = 2 for matching
xmn1 nleft ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* four units, K = 4
xmn2a nright ngate degen vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2b nright ngate degen vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2c nright ngate degen vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn2d nright ngate degen vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 12 kOhm sets 5 uA per branch at tt
xrs degen vss vss sky130_fd_pr__res_high_po w=1.41 l=50.8

* Start-up
* The pull-up gates sit on ngate so that the running core throttles it.
* four 0.42/20 in series, about 90 nA once the core runs
xms1a pull1 ngate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1b pull2 ngate pull1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1c pull3 ngate pull2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1d sense ngate pull3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong enough to hold sense under 10 mV when running
xms2 sense ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Pull pcas, and pgate through Rb, down while sense is high. At 1/1 it sinks
* tens of uA and clears the bypass capacitors in about a microsecond.
xms3 pcas sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Outputs
* twice the core mirror for 10 uA, cascodes as in the core
xmo0 tap0 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmco0 ib0 pcas tap0 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmo1 tap1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmco1 ib1 pcas tap1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmo2 tap2 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmco2 ib2 pcas tap2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmo3 tap3 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmco3 ib3 pcas tap3 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmo4 tap4 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmco4 ib4 pcas tap4 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmo5 tap5 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmco5 ib5 pcas tap5 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmo6 tap6 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmco6 ib6 pcas tap6 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmo7 tap7 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmco7 ib7 pcas tap7 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmo8 tap8 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmco8 ib8 pcas tap8 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Cascode gate bypass
* Tie pcas to vdd at high frequency. Its load to ground otherwise drags pgate
* off vdd through Rb and the core loop, 54 nA of ib ripple per 20 mV at 1 MHz.
* 2 x 2.5 pF cut that to 19 nA at tt
xcp1 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcp2 pcas vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* Gate wiring
cwpgate pgate vss 5f
cwpcas pcas vss 5f
.ends bias
