* OTRA swinging at the THD test
.include header.spice
.include design.spice
.param va=1.4026 vb=1.27 peak=0.155
.include params.spice

* Supplies, bias and gate lines
vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
ibias vdd ib 10u
vga ga 0 {va}
vgb gb 0 {vb}

* Summer b = a with its pair, feedback pair and dummy, driving two pairs
vsignal a 0 dc {vcm} sin({vcm} {peak} 1meg)
xpair_a a inp inn ga gb vcm mosc_pair
xpair_fb out inn inp ga gb vcm mosc_pair
vload1 l1 0 {vcm}
vload2 l2 0 {vcm}
xpair_l1 out l1 l2 ga gb vcm mosc_pair
xpair_l2 out l2 l1 ga gb vcm mosc_pair
xotra inp inn out vcm ib vdd 0 otra

.control
set num_threads=1
tran 2n 4u 0 2n
write otra_swing.raw
.endc
.end
