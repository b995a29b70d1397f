Bias cascodes widened without a smaller Rb
==========================================

With the ninth output added, the least saturation margin of the bias block
was 50 mV at fast_hot, on the cascode above the PMOS diode, right at the
limit. Widening the core cascodes from 10 to 30 um to lower their Vdsat made
it worse: the margin fell to 35 mV.

The mirror and its cascode share the source-gate voltage of the PMOS diode,
0.45 V at fast_hot. A wider cascode lowers its Vsg by more than its Vdsat,
and the drop across Rb grows at fast_hot, where the current rises as the
resistor falls. The diode-side cascode loses the difference.

Rb is now 22 kOhm with the 30 um cascodes, and the mirror devices are 20/2 in
place of 10/1. The least margin is 98 mV at tt, 78 mV at slow_cold and 69 mV
at fast_hot. The longer mirror also halves the supply gain of ib0 at 1 kHz to
0.22 uA/V and lowers the 1 MHz ripple from 20 nA to 18.5 nA at tt.
