Bias ripple from the cascode gate
=================================

A 20 mV, 1 MHz ripple on vdd moved each output current by 54 nA at tt, ten
times the low-frequency value. The mirror gate pgate lagged vdd by about 1 %
at 1 MHz.

The cascode gate pcas carries about 130 fF to ground from the cascode overlaps
and the NMOS cascode drain. Its charging current flows through Rb from pgate
and shifts the gate voltage of the PMOS diode, and the core loop adds to the
error.

Two 2.5 pF MIM capacitors from pcas to vdd make pcas follow vdd at high
frequency. The ripple is now 20 nA at tt and 25 nA at fast_hot.
