OTRA sourcing helper rings with the gate lines
==============================================

With the sourcing helper idling at a few uA, the stability bench at tt
found a second group of unity crossings between 155 and 180 MHz on six of
the seven OTRA loops, with margins down to -98 degrees. The bench with ideal
gate lines showed none, and 10 kohm in series with each ideal gate line
brought them back near 200 MHz.

The helper's gate sits on a diode that carries well under 1 uA, about
200 kohm, so the helper's Cgd lets the output move its gate, and the pairs
couple every output into the gate lines and back into the inputs.

A 0.2 pF capacitor from the helper gate to vdd holds the gate above about
4 MHz and removes the crossings in the bench with resistive gate lines and
at the trimmed code at tt. It slows the helper's turn-on, which cost about
4 dB of THD at tt in a development run with ideal gate lines; 0.45 pF cost
8 dB.

This is open. With the real gate lines the loops still cross between 157
and 179 MHz at tt code 0, down to -133 degrees, and between 184 and 191 MHz
at fast_hot, down to 10 degrees at code 31. The helper gate needs a lower
impedance at rest, for example a standing diode current with a smaller
helper ratio, rather than more capacitance.

The recrossings at tt and fast_hot came from the summers' zero resistor
and from the gate lines (see "OTRA loops rising through unity near
150 MHz" and "Whole-filter mode near 170 MHz through the gate lines and the
helper"). Where mismatch turns the helper on at rest, the filter still
oscillates near 155 MHz.
