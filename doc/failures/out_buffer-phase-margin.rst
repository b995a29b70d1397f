Output buffer phase margin against distortion
=============================================

With 1.8 pF of Miller capacitance the THD in the slow cold corner was
-58 dBc, above the -60 dBc target. Cutting the capacitor to 1.16 pF brought
the THD to -62 dBc but left 52 degrees of phase margin in the fast hot corner.

The second harmonic comes from the output stage and falls with the loop gain
at 2 MHz, so it asks for a small Miller capacitor. The output sink then had
the load's length of 2 um, which put about 0.3 pF of gate capacitance on the
first-stage output. Together with the mirror node this placed non-dominant
poles below 100 MHz.

The sink now has a length of 1 um and a width chosen to match its Vgs to the
load's, which leaves at most 0.3 mV of systematic offset across corners. A
5.3 kOhm resistor in series with a 1.07 pF capacitor places a left-half-plane
zero near the output pole. Phase margin is now 67 degrees or more and THD is
-64 dBc or better at all three corners.
