* Output buffer loop gain
.include header.spice
.include design.spice
.include params.spice

* Supplies and bias, ib from the bias block
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib ib8 vdd 0 bias
vhold0 ib0 0 0.6
vhold1 ib1 0 0.6
vhold2 ib2 0 0.6
vhold3 ib3 0 0.6
vhold4 ib4 0 0.6
vhold5 ib5 0 0.6
vhold6 ib6 0 0.6
vhold8 ib8 0 0.6

* Source and load
vsig sig 0 {vcm}
rsource sig inp 300
rcm cm load 100
rload out load 10k
cload out load 2p

* Break the loop at the inverting gate
* Close DC through a large inductor and inject AC through a large capacitor. The break sits at a gate, so the output keeps its real load and loses only a few fF of gate capacitance.
lbreak out inn 1g
cinject inn inject 1
vinject inject 0 dc 0 ac 1

xdut inp inn out ib vdd 0 out_buffer

.control
set num_threads=1

* Sweep the open loop
save v(out) v(inn)
ac dec 50 10 1g

* Form the return ratio
let loop_gain = -v(out)/v(inn)
let loop_gain_db = db(loop_gain)
let loop_gain_phase = 180/pi*cph(loop_gain)
write out_buffer_loop.raw loop_gain

* Measure margins
meas ac dc_loop_gain_db find loop_gain_db at=10
meas ac unity_gain_hz when loop_gain_db=0 fall=1
meas ac phase_at_unity_deg find loop_gain_phase at=unity_gain_hz
let phase_margin_deg = 180 + phase_at_unity_deg
echo phase_margin_deg = $&phase_margin_deg
let unity_gain_mhz = unity_gain_hz/1e6
echo unity_gain_mhz = $&unity_gain_mhz
.endc
.end
