* Wave core frequency response

* Fix the gate lines near the tt trim
* Keep these values at every corner, so that the figure shows the core's own
* spread rather than the tuning generator's tracking.
.param ga_line=1.3548 gb_line=1.1563

* Supply the core and its common mode
vsupply vdd 0 {vdd}
vcommon vcm_src 0 {vcm}
rcommon vcm_src vcm 100

* Drive the signal through 50 ohm
vsignal sig 0 dc {vcm} ac 1
rsignal sig vin 50

* Drive the gate lines as the tuning generator does
* Each line leaves through its isolation resistor, the tree and the string
* tap, about 41 kohm, with the generator's MIM decoupling on the line.
vga ga_src 0 {ga_line}
rga ga_src ga 41k
cga ga 0 40p
vgb gb_src 0 {gb_line}
rgb gb_src gb 42.3k
cgb gb 0 41.4p

* Feed the bias currents
* The bias block's cascoded mirror sources 10 uA into each OTRA's diode.
iib0 vdd ib0 10u
rib0 vdd ib0 9.6meg
cib0 vdd ib0 35f
iib1 vdd ib1 10u
rib1 vdd ib1 9.6meg
cib1 vdd ib1 35f
iib2 vdd ib2 10u
rib2 vdd ib2 9.6meg
cib2 vdd ib2 35f
iib3 vdd ib3 10u
rib3 vdd ib3 9.6meg
cib3 vdd ib3 35f
iib4 vdd ib4 10u
rib4 vdd ib4 9.6meg
cib4 vdd ib4 35f
iib5 vdd ib5 10u
rib5 vdd ib5 9.6meg
cib5 vdd ib5 35f
iib6 vdd ib6 10u
rib6 vdd ib6 9.6meg
cib6 vdd ib6 35f

* Place the core
xdut vin y3 ga gb vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 wave_core

* Load y3 as the output buffer and its wire do
cbuffer y3 0 230f
cwire y3 0 20f

.control
set num_threads=1
save v(vin) v(y3)

* Sweep the response
ac dec 100 1e4 1e8

* Measure the passband gain and the corner
let response_db = db(v(y3) / v(vin))
meas ac gain_db find response_db at=1e5
let relative_db = response_db - gain_db
meas ac f3db_hz when relative_db=-3 fall=1

* Stop with an error when a measure failed
* ngspice leaves a failed measure undefined and still exits with 0, so quit
* with 1 rather than end the run without the corner.
if length(gain_db) = 1 & length(f3db_hz) = 1
  let f3db_mhz = f3db_hz / 1e6
  print f3db_mhz
else
  echo "wave_core.sp: a measure failed"
  quit 1
end
.endc
.end
