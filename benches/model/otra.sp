* OTRA block of the model: one OTRA of the core with its loads in place
.include header.spice
.include design.spice
.include otra_model.spice
.param code4=1 code3=0 code2=0 code1=1 code0=0
.param gload_p=1m gload_n=1m gload_out=1m cload_out=1p load_scale=1 iac_p=1 iac_n=0 iac_o=0 ac_cm=0
.include params.spice
* KLU breaks .noise
.options sparse

* Supplies, bias and gate lines from their blocks
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcommon vcm 0 dc {vcm} ac {ac_cm}
vcode4 code4 0 {code4*vdd}
vcode3 code3 0 {code3*vdd}
vcode2 code2 0 {code2*vdd}
vcode1 code1 0 {code1*vdd}
vcode0 code0 0 {code0*vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
xtune vref vcm code4 code3 code2 code1 code0 ga gb ib8 vdd 0 tune_gen
* each other bias output into a diode like the reference device of an OTRA
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

* Each input sees the conductance of its pairs in place, less the feedback
* pair's, to quiet nodes; noiseless, so that the noise runs give the OTRA's own
rpair_p inp_net vcm {load_scale / gload_p} noisy=0
rpair_n inn_net vcm {load_scale / gload_n} noisy=0
vprobe_p inp_net inp 0
vprobe_n inn_net inn 0
iinject_p 0 inp_net dc 0 ac {iac_p}
iinject_n 0 inn_net dc 0 ac {iac_n}

* A feedback pair closes the loop at DC only
xfeedback fb inn_net inp_net ga gb vcm mosc_pair
lopen out_net fb 1e6
copen fb vcm 1

* The output's load in place: its pairs' conductance and every capacitance on it
vprobe_o out out_net 0
iinject_o 0 out_net dc 0 ac {iac_o}
rload out_net vcm {1 / gload_out} noisy=0
cload out_net vcm {cload_out}

xotra inp inn out vcm ib0 vdd 0 otra_model

.control
set num_threads=1
* Inject at p, at n and at the output, for the OTRA's three-port, then
* move vcm, for each port's response to it
save v(out) v(inp) v(inn) i(vprobe_p) i(vprobe_n) i(vprobe_o)
ac dec 20 1e3 1e9
write otra_p.raw v(out) v(inp) v(inn) i(vprobe_p) i(vprobe_n) i(vprobe_o)
alterparam iac_p=0
alterparam iac_n=1
reset
ac dec 20 1e3 1e9
write otra_n.raw v(out) v(inp) v(inn) i(vprobe_p) i(vprobe_n) i(vprobe_o)
alterparam iac_n=0
alterparam iac_o=1
reset
ac dec 20 1e3 1e9
write otra_o.raw v(out) v(inp) v(inn) i(vprobe_p) i(vprobe_n) i(vprobe_o)
alterparam iac_o=0
alterparam ac_cm=1
reset
ac dec 20 1e3 1e9
write otra_cm.raw v(out) v(inp) v(inn) i(vprobe_p) i(vprobe_n) i(vprobe_o)
alterparam ac_cm=0
alterparam iac_p=1
reset

* Input-referred current noise with the loads in place, then with them halved;
* each noise analysis leaves its integrated plot current, its spectrum just before it
noise v(out) iinject_p dec 20 1e3 1e8
setplot previous
write otra_noise_1.raw inoise_spectrum
setplot const
alterparam load_scale=2
reset
noise v(out) iinject_p dec 20 1e3 1e8
setplot previous
write otra_noise_2.raw inoise_spectrum
.endc
.end
