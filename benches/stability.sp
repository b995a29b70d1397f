* shelf-ladder loop gains
.include header.spice
.include cells_probed.spice
.param code4=1 code3=0 code2=0 code1=1 code0=0
* probe injections, all off until a run turns one on
.param av_c1_y=0 ai_c1_y=0 av_c1_b2=0 ai_c1_b2=0 av_l2_x=0 ai_l2_x=0 av_l2_b1=0 ai_l2_b1=0
.param av_l2_b2=0 ai_l2_b2=0 av_c3_y=0 ai_c3_y=0 av_c3_b1=0 ai_c3_b1=0 av_buffer=0 ai_buffer=0
.include params.spice

* Supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcommon vcm_src 0 {vcm}
rcommon vcm_src vcm 100

* Tuning code through 1 kohm
vcode4 c4 0 {code4*vdd}
vcode3 c3 0 {code3*vdd}
vcode2 c2 0 {code2*vdd}
vcode1 c1 0 {code1*vdd}
vcode0 c0 0 {code0*vdd}
rcode4 c4 code4 1k
rcode3 c3 code3 1k
rcode2 c2 code2 1k
rcode1 c1 code1 1k
rcode0 c0 code0 1k

* Signal through 50 ohm
vsignal sig 0 dc {vcm}
rsignal sig vin 50

* Device and load
xdut vin vout vcm vref code4 code3 code2 code1 code0 vdd 0 shelf_ladder
cload vout vcm 2p
rload vout vcm 10k

.control
set num_threads=1
save v(xdut.xcore.xc1.y_drv) v(xdut.xcore.y1) i(v.xdut.xcore.xc1.vinj_c1_y) v(xdut.xcore.xc1.b2_drv) v(xdut.xcore.b21) i(v.xdut.xcore.xc1.vinj_c1_b2) v(xdut.xcore.xl2.x_drv) v(xdut.xcore.x2) i(v.xdut.xcore.xl2.vinj_l2_x) v(xdut.xcore.xl2.b1_drv) v(xdut.xcore.b12) i(v.xdut.xcore.xl2.vinj_l2_b1) v(xdut.xcore.xl2.b2_drv) v(xdut.xcore.b22) i(v.xdut.xcore.xl2.vinj_l2_b2) v(xdut.xcore.xc3.y_drv) v(xdut.y3) i(v.xdut.xcore.xc3.vinj_c3_y) v(xdut.xcore.xc3.b1_drv) v(xdut.xcore.b13) i(v.xdut.xcore.xc3.vinj_c3_b1) v(vout) v(xdut.buffer_fb) i(v.xdut.vinj_buffer)

* inject voltage, then current, at each break in turn
foreach probe c1_y c1_b2 l2_x l2_b1 l2_b2 c3_y c3_b1 buffer
alterparam av_$probe=1
reset
ac dec 20 1e4 3e9
set rawname = stab_v_$probe
write {$rawname}.raw v(xdut.xcore.xc1.y_drv) v(xdut.xcore.y1) i(v.xdut.xcore.xc1.vinj_c1_y) v(xdut.xcore.xc1.b2_drv) v(xdut.xcore.b21) i(v.xdut.xcore.xc1.vinj_c1_b2) v(xdut.xcore.xl2.x_drv) v(xdut.xcore.x2) i(v.xdut.xcore.xl2.vinj_l2_x) v(xdut.xcore.xl2.b1_drv) v(xdut.xcore.b12) i(v.xdut.xcore.xl2.vinj_l2_b1) v(xdut.xcore.xl2.b2_drv) v(xdut.xcore.b22) i(v.xdut.xcore.xl2.vinj_l2_b2) v(xdut.xcore.xc3.y_drv) v(xdut.y3) i(v.xdut.xcore.xc3.vinj_c3_y) v(xdut.xcore.xc3.b1_drv) v(xdut.xcore.b13) i(v.xdut.xcore.xc3.vinj_c3_b1) v(vout) v(xdut.buffer_fb) i(v.xdut.vinj_buffer)
alterparam av_$probe=0
alterparam ai_$probe=1
reset
ac dec 20 1e4 3e9
set rawname = stab_i_$probe
write {$rawname}.raw v(xdut.xcore.xc1.y_drv) v(xdut.xcore.y1) i(v.xdut.xcore.xc1.vinj_c1_y) v(xdut.xcore.xc1.b2_drv) v(xdut.xcore.b21) i(v.xdut.xcore.xc1.vinj_c1_b2) v(xdut.xcore.xl2.x_drv) v(xdut.xcore.x2) i(v.xdut.xcore.xl2.vinj_l2_x) v(xdut.xcore.xl2.b1_drv) v(xdut.xcore.b12) i(v.xdut.xcore.xl2.vinj_l2_b1) v(xdut.xcore.xl2.b2_drv) v(xdut.xcore.b22) i(v.xdut.xcore.xl2.vinj_l2_b2) v(xdut.xcore.xc3.y_drv) v(xdut.y3) i(v.xdut.xcore.xc3.vinj_c3_y) v(xdut.xcore.xc3.b1_drv) v(xdut.xcore.b13) i(v.xdut.xcore.xc3.vinj_c3_b1) v(vout) v(xdut.buffer_fb) i(v.xdut.vinj_buffer)
alterparam ai_$probe=0
end
.endc
.end
