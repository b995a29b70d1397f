Output buffer input pair leaves saturation
==========================================

With the wells of the PMOS input pair tied to their common source, the pair
left saturation at the 0.34 V input peak in the fast hot corner. Its drain
margin fell to -51 mV and the THD of the 150 mV, 1 MHz tone was -35 dBc.

The pair's drains sit one NMOS load Vgs above ground, about 0.61 V in that
corner. Without body effect the pair's Vsg there is only 0.31 V, so at the low
input peak the drains come within Vdsat of the gate plus threshold.

The wells now go to vdd. The body effect raises Vsg by about 0.19 V and
restores a drain margin of 0.16 V with a THD of -66 dBc. The cost is tail
headroom in the slow cold corner, which the low overdrive of the PMOS mirror
covers with 0.12 V to spare.
