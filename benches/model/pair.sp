* Pair block of the model: one MOS-C pair at the gate lines of a code
.include header.spice
.include design.spice
.param va=1.37 vb=1.16 ac_s=0 ac_a=0 ac_b=0
.include params.spice

* Gate lines as the tuning generator gives them, drains at vcm; the a line
* is swept from 20 to 520 mV above the b line, and the signal about vcm
vgb gb 0 {vb}
vga_base ga_base 0 {vb + 0.02}
vga ga ga_base dc {va - vb - 0.02}
vcommon vcm 0 {vcm}
vdrain_a pa 0 dc {vcm} ac {ac_a}
vdrain_b pb 0 dc {vcm} ac {ac_b}
vsignal_base s_base 0 {vcm}
vsignal s s_base dc 0 ac {ac_s}
xpair s pa pb ga gb vcm mosc_pair

.control
set num_threads=1
save v(s) v(ga) i(vdrain_a) i(vdrain_b) i(vsignal) i(vcommon)

* Each device's current against the signal, for the distortion residue
dc vsignal -0.3 0.3 0.005
write pair_curve.raw v(s) i(vdrain_a) i(vdrain_b)

* Conductance against the a line: 10 mV about vcm at each gate voltage
dc vsignal -0.005 0.005 0.005 vga 0 0.5 0.005
write pair_g.raw v(s) v(ga) i(vdrain_a) i(vdrain_b)

* Capacitance at s, at the a end and at the b end, at 1 MHz, and the share
* of each that returns through the body on vcm
alterparam ac_s=1
reset
ac lin 1 1e6 1e6
write pair_ac_s.raw i(vsignal) i(vdrain_a) i(vdrain_b) i(vcommon)
alterparam ac_s=0
alterparam ac_a=1
reset
ac lin 1 1e6 1e6
write pair_ac_a.raw i(vsignal) i(vdrain_a) i(vdrain_b) i(vcommon)
alterparam ac_a=0
alterparam ac_b=1
reset
ac lin 1 1e6 1e6
write pair_ac_b.raw i(vsignal) i(vdrain_a) i(vdrain_b) i(vcommon)
.endc
.end
