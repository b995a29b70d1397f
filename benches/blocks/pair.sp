* MOS-C pair linearity
.include header.spice
.include design.spice
.param va=1.366 vb=1.159 peak=0.155
.include params.spice

* Gate lines, drains at vcm
vga ga 0 {va}
vgb gb 0 {vb}
vcommon vcm 0 {vcm}
vdrain_a pa 0 {vcm}
vdrain_b pb 0 {vcm}
vsignal s 0 dc {vcm} sin({vcm} {peak} 1meg)
xpair s pa pb ga gb vcm mosc_pair

.control
set num_threads=1

* Read the b device's threshold with every terminal but the gate at vcm
op
let vt_b = @m.xpair.xb.msky130_fd_pr__nfet_01v8_lvt[vth]
write pair_op.raw vt_b

* Sweep the signal terminal 0.2 V each side
save v(s) i(vdrain_a) i(vdrain_b) @m.xpair.xa.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpair.xa.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpair.xb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpair.xb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
dc vsignal 0.3 0.7 0.002
write pair_dc.raw v(s) i(vdrain_a) i(vdrain_b)

* Drive it at the peak of the THD test
tran 1n 3u 0 1n
write pair_tran.raw v(s) i(vdrain_a) i(vdrain_b) @m.xpair.xa.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpair.xa.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpair.xb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xpair.xb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.endc
.end
