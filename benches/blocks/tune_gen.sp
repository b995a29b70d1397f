* Tuning generator bench
.include header.spice
.include design.spice
.param loop=0
.include params.spice
.csparam loop = {loop}

* supplies
* Mode 0 holds every supply. Mode 1 ramps vdd and vref together, mode 2 ramps vref
* tlate after vdd, and mode 3 ramps vref with vdd at 0.
vmode mode 0 dc 0
vtramp tramp 0 dc 1e-6
vtlate tlate 0 dc 20e-6
bvdd vdd_src 0 v = {vdd} * (v(mode) < 0.5 ? 1 : (v(mode) < 2.5 ? min(time / v(tramp), 1) : 0))
bvref vref_src 0 v = {vref} * (v(mode) < 0.5 ? 1 : min(max(time - (abs(v(mode) - 2) < 0.5 ? v(tlate) : 0), 0) / v(tramp), 1))
vivdd vdd_src vdd dc 0
vivref vref_src vref dc 0
vcommon cm_src 0 dc {vcm}
vivcm cm_src cm dc 0
vload_cm cml 0 dc {vcm}

* bias input
* 10 uA into ib once vdd passes 0.6 V, as the bias block's cascoded source gives it
bib 0 ib i = 10u * min(max(v(vdd) - 0.6, 0) / 0.6, 1)

* code word
* One control voltage carries the code, and the sources below split it into bits modulo 32.
* The step from 31 goes to 32, which decodes as 0, so that all five bits change at once.
vcode code 0 dc 31 pwl(0 31 5u 31 5.001u 32 45u 32 45.001u 63)
bbit0 bit0 0 v = v(vdd) * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
bbit1 bit1 0 v = v(vdd) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
bbit2 bit2 0 v = v(vdd) * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
bbit3 bit3 0 v = v(vdd) * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
bbit4 bit4 0 v = v(vdd) * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))
rcode0 bit0 code0 1k
rcode1 bit1 code1 1k
rcode2 bit2 code2 1k
rcode3 bit3 code3 1k
rcode4 bit4 code4 1k
* Load each pin with 1 pF so that the 1 kohm gives edges of a few ns, as a register output would.
cpin0 code0 0 1p
cpin1 code1 0 1p
cpin2 code2 0 1p
cpin3 code3 0 1p
cpin4 code4 0 1p

* device under test
* For the loop run the cells hold a copy whose buffer feedback is broken at its gate.
xdut vref cm code4 code3 code2 code1 code0 ga gb ib vdd 0 tune_gen

* line impedance probes
iza 0 ga dc 0 ac 0
izb 0 gb dc 0 ac 0

* filter gate load, on a vcm of its own so that vivcm sees only the generator
xload1 cml cml cml ga gb cml mosc_pair
xload2 cml cml cml ga gb cml mosc_pair
xload3 cml cml cml ga gb cml mosc_pair
xload4 cml cml cml ga gb cml mosc_pair
xload5 cml cml cml ga gb cml mosc_pair
xload6 cml cml cml ga gb cml mosc_pair
xload7 cml cml cml ga gb cml mosc_pair
xload8 cml cml cml ga gb cml mosc_pair
xload9 cml cml cml ga gb cml mosc_pair
xload10 cml cml cml ga gb cml mosc_pair
xload11 cml cml cml ga gb cml mosc_pair
xload12 cml cml cml ga gb cml mosc_pair
xload13 cml cml cml ga gb cml mosc_pair
xload14 cml cml cml ga gb cml mosc_pair
xload15 cml cml cml ga gb cml mosc_pair
xload16 cml cml cml ga gb cml mosc_pair
xload17 cml cml cml ga gb cml mosc_pair
xload18 cml cml cml ga gb cml mosc_pair
xload19 cml cml cml ga gb cml mosc_pair
xload20 cml cml cml ga gb cml mosc_pair
xload21 cml cml cml ga gb cml mosc_pair
xload22 cml cml cml ga gb cml mosc_pair
xload23 cml cml cml ga gb cml mosc_pair
xload24 cml cml cml ga gb cml mosc_pair
xload25 cml cml cml ga gb cml mosc_pair
xload26 cml cml cml ga gb cml mosc_pair

.control
set num_threads=1

if $&loop = 1
  * open the gb buffer at its feedback gate
  save v(xdut.gbbuf) v(xdut.fbprobe)
  op
  ac dec 40 10 1g
  let loop_gain = -v(xdut.gbbuf) / v(xdut.fbprobe)
  write tune_gen_loop.raw loop_gain
else
  * read the operating point at code 31
  * The pair's b device and the replica have their threshold with the body at the source.
  op
  let vt_pair = @m.xload1.xb.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vt_replica = @m.xdut.xreplica.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vov_pair = v(gb) - v(cml) - vt_pair
  let vov_replica = v(xdut.vrep) - v(cm) - vt_replica
  let ivref_ua = i(vivref) * 1e6
  let ivcm_ua = i(vivcm) * 1e6
  let idd_ua = i(vivdd) * 1e6
  let vb = v(gb)
  print vb vt_pair vov_pair vt_replica vov_replica ivref_ua ivcm_ua idd_ua

  * sweep all codes
  * Tighten reltol because the default lets the sweep stop up to 1 mV short on the tree nodes.
  option reltol=1e-6
  save v(ga) v(gb) i(vivref) i(vivcm) i(vivdd)
  dc vcode 0 31 1
  let dv = v(ga) - v(gb)
  let ivref_code_max_ua = vecmax(i(vivref)) * 1e6
  let ivcm_code_max_ua = vecmax(abs(i(vivcm))) * 1e6
  print ivref_code_max_ua ivcm_code_max_ua
  write tune_gen.raw dv i(vivref) v(ga) v(gb)
  set appendwrite

  * measure line impedance at 1 MHz
  * The same current enters both lines, as the filter gates couple it, so the transfer
  * through the string and tree counts along with each line's own impedance.
  alter iza ac = 1
  alter izb ac = 1
  foreach code 0 15 31
    alter vcode dc = $code
    ac lin 1 1meg 1meg
    let za_mag = mag(v(ga))
    let zb_mag = mag(v(gb))
    let z_match = mag(v(ga) - v(gb)) / mag(v(ga))
    echo "line impedance at code $code"
    print za_mag zb_mag z_match
  end
  alter iza ac = 0
  alter izb ac = 0

  * step the code 31 to 0, then 0 to 31
  option reltol=1e-5
  alter vcode dc = 31
  save v(ga) v(gb)
  tran 10n 85u 0 20n
  let dv = v(ga) - v(gb)
  let err0 = abs(dv / dc1.dv[0] - 1)
  let err31 = abs(dv / dc1.dv[31] - 1)
  meas tran cross0 when err0=1e-2 fall=last from=5u to=45u
  meas tran cross31 when err31=1e-2 fall=last from=45u to=85u
  meas tran left0 find err0 at=44.9u
  meas tran left31 find err31 at=84.9u
  let settle_31_0_us = (cross0 - 5u) * 1e6
  let settle_0_31_us = (cross31 - 45u) * 1e6
  print settle_31_0_us settle_0_31_us left0 left31
  write tune_gen.raw dv

  * power up at code 0, then at code 31 on the fast ramp
  save i(vivref) i(vivcm) i(vivdd) v(ga) v(gb)
  alter @vcode[pwl] = [ 0 0 1 0 ]
  alter vmode dc = 1
  foreach code 0 31
    alter vcode dc = $code
    alter @vcode[pwl] = [ 0 $code 1 $code ]
    alter vtramp dc = 1e-6
    tran 10n 40u 0 20n
    let dv = v(ga) - v(gb)
    meas tran ivref_peak max i(vivref)
    meas tran ivref_low min i(vivref)
    meas tran dv_end find dv at=39.9u
    let err = abs(dv / dv_end - 1)
    meas tran dv_cross when err=1e-2 fall=last
    let dv_settle_us = (dv_cross - 1u) * 1e6
    let ivref_peak_ua = ivref_peak * 1e6
    let ivref_reverse_ua = -ivref_low * 1e6
    echo "ramp together 1 us, code $code"
    print ivref_peak_ua ivref_reverse_ua dv_settle_us
    write tune_gen.raw i(vivref) dv
  end
  alter vcode dc = 0
  alter @vcode[pwl] = [ 0 0 1 0 ]
  alter vtramp dc = 1e-3
  tran 1u 1.1m 0 1u
  meas tran ivref_peak max i(vivref)
  meas tran ivref_low min i(vivref)
  let ivref_peak_ua = ivref_peak * 1e6
  let ivref_reverse_ua = -ivref_low * 1e6
  echo "ramp together 1 ms, code 0"
  print ivref_peak_ua ivref_reverse_ua
  write tune_gen.raw i(vivref)

  * vref 20 us late, then vref before vdd
  alter vmode dc = 2
  alter vtramp dc = 1e-6
  tran 10n 60u 0 20n
  meas tran ivref_peak max i(vivref)
  meas tran ivref_low min i(vivref)
  meas tran ivcm_late find i(vivcm) at=19u
  let ivref_peak_ua = ivref_peak * 1e6
  let ivref_reverse_ua = -ivref_low * 1e6
  let ivcm_late_ua = ivcm_late * 1e6
  echo "vref late"
  print ivref_peak_ua ivref_reverse_ua ivcm_late_ua
  write tune_gen.raw i(vivref)
  alter vmode dc = 3
  tran 10n 30u 0 20n
  meas tran ivref_peak max i(vivref)
  meas tran ivref_low min i(vivref)
  meas tran ivref_end find i(vivref) at=29u
  let ivref_peak_ua = ivref_peak * 1e6
  let ivref_reverse_ua = -ivref_low * 1e6
  let ivref_end_ua = ivref_end * 1e6
  echo "vref first"
  print ivref_peak_ua ivref_reverse_ua ivref_end_ua
  write tune_gen.raw i(vivref)
end
.endc
.end
