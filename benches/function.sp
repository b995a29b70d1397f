* shelf-ladder function from power-up
.include header.spice
.include design.spice
.param code4=1 code3=0 code2=0 code1=1 code0=0 tramp=1u tcode=1.5u tone1=0.1 tone12=0.06
.include params.spice

* Supplies and references
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vreference vref 0 pwl(0 0 {tramp} {vref})
vcommon vcm_src 0 {vcm}
rcommon vcm_src vcm 100

* Tuning code through 1 kohm
vcode4 c4 0 pwl(0 0 {tcode} 0 {tcode+1n} {code4*vdd})
vcode3 c3 0 pwl(0 0 {tcode} 0 {tcode+1n} {code3*vdd})
vcode2 c2 0 pwl(0 0 {tcode} 0 {tcode+1n} {code2*vdd})
vcode1 c1 0 pwl(0 0 {tcode} 0 {tcode+1n} {code1*vdd})
vcode0 c0 0 pwl(0 0 {tcode} 0 {tcode+1n} {code0*vdd})
rcode4 c4 code4 1k
rcode3 c3 code3 1k
rcode2 c2 code2 1k
rcode1 c1 code1 1k
rcode0 c0 code0 1k

* Signal through 50 ohm
* two tones in series, 1 MHz and 12 MHz
vsignal sig12 0 dc {vcm} sin({vcm} {tone1} 1meg)
vsignal12 sig sig12 sin(0 {tone12} 12meg)
rsignal sig vin 50

* Device and load
xdut vin vout vcm vref code4 code3 code2 code1 code0 vdd 0 shelf_ladder
cload vout vcm 2p
rload vout vcm 10k

.control
set num_threads=1
save v(vin) v(vout)
tran 1n 30.2u 0 1n
write function.raw v(vin) v(vout)
.endc
.end
