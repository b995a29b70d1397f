Model: vcm held at AC ground
============================

With three-port OTRAs the model lay 0.7 % below the transistors at tt but
3.2 % below at slow_cold, code 29, on the schematic, and 3.5 % at slow_cold
on the extracted core: the locked row model_agreement missed (development
runs).

Cause: every bench feeds vcm through 100 ohm. The dummy pairs, the
balancing capacitors and the pairs' bodies return their currents to vcm,
so vcm moves with the signal, and each OTRA's inputs follow vcm through its
replica (0.91 to 0.95 V per volt, from the OTRA blocks). In place, with the
100 ohm feed, each OTRA's inputs moved about 0.07 V per volt of signal more
than its block predicted at 100 kHz (schematic, tt), and with vcm held the
gap closed to under 6 %. With vcm held, the schematic's corner at slow_cold moved from
4.224 to 4.081 MHz (-3.4 %); at tt from 3.986 to 3.959 MHz (-0.7 %). The
model, with vcm at ground, was already within 0.2 % of the filter with vcm
held.

Fix: vcm is a node of the model, fed through the resistance that
benches/ac.sp gives it. Each OTRA's block run moves vcm as well, for each
port's response to it, and the pair block splits each terminal's
capacitance between the gate lines and the body. The model then lay within
0.4 % at tt and 0.2 % at slow_cold on the schematic, and within 1.9 %,
0.6 % and 0.1 % at tt, slow_cold and fast_hot on the extracted core.

The filter's corner thus depends on the impedance that feeds vcm by up to
3.4 % at slow_cold; the datasheet states it.
