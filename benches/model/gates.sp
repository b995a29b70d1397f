* Gate lines of the model: the bias and tuning generator at one code
.include header.spice
.include design.spice
.param code4=1 code3=0 code2=0 code1=1 code0=0
.include params.spice

vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcommon vcm 0 {vcm}
vcode4 code4 0 {code4*vdd}
vcode3 code3 0 {code3*vdd}
vcode2 code2 0 {code2*vdd}
vcode1 code1 0 {code1*vdd}
vcode0 code0 0 {code0*vdd}

xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
xtune vref vcm code4 code3 code2 code1 code0 ga gb ib8 vdd 0 tune_gen
* each bias output into a diode like the reference device of an OTRA
xload0 ib0 ib0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

.control
set num_threads=1
op
write gates.raw v(ga) v(gb)
.endc
.end
