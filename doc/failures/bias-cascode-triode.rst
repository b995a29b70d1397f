Bias diode cascode in triode at fast_hot
========================================

At fast_hot the cascode above the PMOS diode showed Vds - Vdsat of -64 mV,
so it was in triode and the mirror lost its Vds match with the outputs.

The threshold of pfet_01v8_lvt falls to 0.27 V at ff and 85 C, and the mirror
and its cascode share a source-gate voltage of only 0.44 V. The 52 kOhm
cascode resistor dropped 0.31 V and left the cascode 0.11 V.

The resistor is now 29 kOhm, which splits the headroom between the two
devices. Every saturated device keeps at least 50 mV of margin at all five
checked corners. The price is a lower output resistance, and an output moved
from 0.6 V to 1.0 V loses 1 % of its current.
