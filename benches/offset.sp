* shelf-ladder output offset: the operating point at the untrimmed code
.include header.spice
.include design.spice
.param code4=1 code3=0 code2=0 code1=1 code0=0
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

* Signal through 50 ohm, held at vcm
vsignal sig 0 dc {vcm}
rsignal sig vin 50

* Device and load
xdut vin vout vcm vref code4 code3 code2 code1 code0 vdd 0 shelf_ladder
cload vout vcm 2p
rload vout vcm 10k

.control
set num_threads=1
op
write offset.raw v(vout) v(vcm) i(vsupply)
.endc
.end
