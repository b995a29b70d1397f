* Tuning generator bench
.include header.spice
.include design.spice
.include params.spice

* supplies
* Mode 0 holds both supplies. Mode 1 ramps vdd and vref together, and mode 2 ramps vref with vdd at 0.
vmode mode 0 dc 0
vtramp tramp 0 dc 1e-6
bvdd vdd 0 v = {vdd} * (v(mode) < 0.5 ? 1 : (v(mode) < 1.5 ? min(time / v(tramp), 1) : 0))
bvref vref_src 0 v = {vref} * (v(mode) < 0.5 ? 1 : min(time / v(tramp), 1))
vivref vref_src vref dc 0
vcm cm 0 dc {vcm}

* code word
* One control voltage carries the code, and the sources below split it into bits modulo 32.
* The step from 31 goes to 32, which decodes as 0, so that all five bits change at once.
vcode code 0 dc 31 pwl(0 31 5u 31 5.001u 32 25u 32 25.1u 47 45u 47 45.001u 48)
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
xdut vref code4 code3 code2 code1 code0 ga gb vdd 0 tune_gen

* line impedance probes
iza 0 ga dc 0 ac 0
izb 0 gb dc 0 ac 0

* filter gate load
xload1 cm cm cm ga gb cm mosc_pair
xload2 cm cm cm ga gb cm mosc_pair
xload3 cm cm cm ga gb cm mosc_pair
xload4 cm cm cm ga gb cm mosc_pair
xload5 cm cm cm ga gb cm mosc_pair
xload6 cm cm cm ga gb cm mosc_pair
xload7 cm cm cm ga gb cm mosc_pair
xload8 cm cm cm ga gb cm mosc_pair
xload9 cm cm cm ga gb cm mosc_pair
xload10 cm cm cm ga gb cm mosc_pair
xload11 cm cm cm ga gb cm mosc_pair
xload12 cm cm cm ga gb cm mosc_pair
xload13 cm cm cm ga gb cm mosc_pair
xload14 cm cm cm ga gb cm mosc_pair
xload15 cm cm cm ga gb cm mosc_pair
xload16 cm cm cm ga gb cm mosc_pair
xload17 cm cm cm ga gb cm mosc_pair
xload18 cm cm cm ga gb cm mosc_pair
xload19 cm cm cm ga gb cm mosc_pair
xload20 cm cm cm ga gb cm mosc_pair
xload21 cm cm cm ga gb cm mosc_pair
xload22 cm cm cm ga gb cm mosc_pair
xload23 cm cm cm ga gb cm mosc_pair
xload24 cm cm cm ga gb cm mosc_pair
xload25 cm cm cm ga gb cm mosc_pair
xload26 cm cm cm ga gb cm mosc_pair

.control
set num_threads=1
save v(ga) v(gb) i(vivref)

* sweep all codes
* Tighten reltol because the default lets the sweep stop up to 1 mV short on the tree nodes.
option reltol=1e-6
dc vcode 0 31 1
let dv = v(ga) - v(gb)
let ratio = dv[1,31] / dv[0,30]
let ratio_min = vecmin(ratio)
let ratio_max = vecmax(ratio)
let dv0 = dv[0]
let dv31 = dv[31]
let ivref_max = vecmax(i(vivref))
print dv0 dv31 ratio_min ratio_max ivref_max
write tune_gen.raw dv i(vivref) v(ga) v(gb)
set appendwrite

* measure line impedance at 1 MHz
alter izb ac = 1
ac lin 1 1meg 1meg
let zb = v(gb)
let zb_mag = mag(zb)
print zb_mag
alter izb ac = 0
alter iza ac = 1
foreach code 0 15 31
  alter vcode dc = $code
  ac lin 1 1meg 1meg
  let za_mag = mag(v(ga))
  let za_zb_diff = mag(v(ga) - ac1.zb) / ac1.zb_mag
  echo code $code
  print za_mag za_zb_diff
end
alter iza ac = 0

* step the code 31 to 0 and 15 to 16
* Keep reltol at 1e-5 so that the 0.1% settling band, 66 uV at code 0, stays far above the solver tolerance.
option reltol=1e-5
alter vcode dc = 31
tran 10n 65u 0 20n
let dv = v(ga) - v(gb)
let err0 = abs(dv / dc1.dv[0] - 1)
let err16 = abs(dv / dc1.dv[16] - 1)
meas tran cross0 when err0=1e-3 fall=last from=5u to=25u
meas tran cross16 when err16=1e-3 fall=last from=45u to=65u
meas tran left0 find err0 at=24.9u
meas tran left16 find err16 at=64.9u
let settle_31_0 = cross0 - 5u
let settle_15_16 = cross16 - 45u
print settle_15_16 settle_31_0
write tune_gen.raw dv

* power up with vdd and vref together and with vref first
* Hold code 0 through the ramps so that only the supplies move.
alter vcode dc = 0
alter @vcode[pwl] = [ 0 0 1 0 ]
alter vmode dc = 1
alter vtramp dc = 1e-6
tran 10n 30u 0 20n
meas tran ivref_peak_1us_together max i(vivref)
write tune_gen.raw i(vivref)
alter vtramp dc = 1e-3
tran 1u 1.1m 0 1u
meas tran ivref_peak_1ms_together max i(vivref)
write tune_gen.raw i(vivref)
alter vmode dc = 2
alter vtramp dc = 1e-6
tran 10n 30u 0 20n
meas tran ivref_peak_1us_vref_first max i(vivref)
meas tran ivref_end_vref_first find i(vivref) at=29u
write tune_gen.raw i(vivref)
alter vtramp dc = 1e-3
tran 1u 1.1m 0 1u
meas tran ivref_peak_1ms_vref_first max i(vivref)
write tune_gen.raw i(vivref)
.endc
.end
