* shelf-ladder top level
.subckt shelf_ladder vin vout vcm vref code4 code3 code2 code1 code0 vdd vss

* Bias and tuning
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss bias
xtune vref vcm code4 code3 code2 code1 code0 ga gb ib8 vdd vss tune_gen

* Filter
xcore vin y3 ga gb vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 vdd vss wave_core

* Output buffer, unity gain
* The feedback is wired here rather than inside the buffer so that the
* stability testbench can break it.
xbuffer y3 vout vout ib7 vdd vss out_buffer

* Wire loads
cwga ga vss 50f
cwgb gb vss 50f
cwy3 y3 vss 20f
cwvout vout vss 20f
.ends shelf_ladder
