* Bias start-up on a supply ramp
.include header.spice
.include design.spice
.include params.spice

* Ramped supply
.param tstop = {tramp + 60u}
.csparam tramp = {tramp}
.csparam tstop = {tstop}
.csparam tmax = {tstop / 2000}
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
rsupply supply vdd 2

* Reference rising with the supply, into the tuning generator
* The generator takes its bias from ib8 and holds its replica on vcm.
vreference vref 0 dc {vref} pwl(0 0 {tramp} {vref})
vcommon vcm 0 dc {vcm}
xtune vref vcm 0 0 0 0 0 ga gb ib8 vdd 0 tune_gen

* Block and diode loads
* nfet_01v8_lvt 6/2 sits at 0.60 V with 10 uA at tt
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
vload0 ib0 load0 0
xload0 load0 load0 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Tighten the tolerance. At the default the settled current jitters by 0.4 %
* from step to step, which blurs the final value.
.options reltol=1e-4

* Running state for the reference point
.nodeset v(xbias.ngate)=0.5 v(xbias.pgate)={vdd - 0.6} v(xbias.sense)=0

.control
set num_threads=1

* Find the intended current
op
let intended_ib0_ua = i(vload0) * 1e6
print intended_ib0_ua
write startup_op.raw vload0#branch vdd

* Ramp the supply
save vdd vload0#branch vreference#branch
tran $&tmax $&tstop 0 $&tmax

* Measure settling after the ramp
let ib0_ua = i(vload0) * 1e6
meas tran final_ib0_ua find ib0_ua at=$&tstop
let outside = abs(ib0_ua - final_ib0_ua) gt 0.05 * final_ib0_ua
let last_outside_us = vecmax(time * outside) * 1e6
let settle_us = last_outside_us - tramp * 1e6
if settle_us < 0
  let settle_us = 0
end
print settle_us
write startup.raw vdd vload0#branch vreference#branch
.endc
.end
