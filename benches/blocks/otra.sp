* OTRA in place, open loop
.include header.spice
.include design.spice
.param va=1.4026 vb=1.27 rpair=690 rload=445 cload=3p iac_p=1 iac_n=0 vac=0
.include params.spice
* KLU breaks .noise
.options sparse

* Supplies, bias and gate lines
vsupply vdd 0 dc {vdd} ac {vac}
vcommon vcm 0 {vcm}
ibias vdd ib 10u
vga ga 0 {va}
vgb gb 0 {vb}

* Each input sees the conductance of its pairs to quiet nodes, noiseless
* so that the noise run gives the OTRA's own current noise
rpair_p inp_net vcm {rpair} noisy=0
rpair_n inn_net vcm {rpair} noisy=0
vprobe_p inp_net inp 0
vprobe_n inn_net inn 0
iinject_p 0 inp_net dc 0 ac {iac_p}
iinject_n 0 inn_net dc 0 ac {iac_n}

* Feedback pair closes the loop at DC only
xfeedback fb inn_net inp_net ga gb vcm mosc_pair
lopen out fb 1e6
copen fb vcm 1

* Output load of two more pairs, noiseless
rload out vcm {rload} noisy=0
cloadc out vcm {cload}

xotra inp inn out vcm ib vdd 0 otra

.control
set num_threads=1

* Every device's output noise in 1 kHz at 1 MHz, for the shares by role
noise v(out) iinject_p lin 2 0.9995e6 1.0005e6 1
setplot noise2
print all > otra_noise_breakdown.txt
setplot const

* Input-referred current noise, loop open
noise v(out) iinject_p dec 20 1e4 1e8
setplot noise3
write otra_noise.raw onoise_spectrum inoise_spectrum
setplot const

* Inject at p, then at n, then on the supply
save v(out) v(inp) v(inn) i(vprobe_p) i(vprobe_n)
ac dec 20 1e3 1e9
write otra_p.raw v(out) v(inp) v(inn) i(vprobe_p) i(vprobe_n)
alterparam iac_p=0
alterparam iac_n=1
reset
ac dec 20 1e3 1e9
write otra_n.raw v(out) v(inp) v(inn) i(vprobe_p) i(vprobe_n)
alterparam iac_n=0
alterparam vac=1
reset
ac dec 20 1e3 1e9
write otra_supply.raw v(out) v(inp) v(inn) i(vprobe_p) i(vprobe_n)
.endc
.end
