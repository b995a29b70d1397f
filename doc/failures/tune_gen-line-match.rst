Tuning lines unequal at 1 MHz
=============================

The first cut tied ga and gb straight from the selection tree and the gb chain
to 29 pF of MIM capacitance each. Beside the 23 pF of filter gates, the code 31
to 0 step settled in 8.1 us at slow_cold, but at 1 MHz the ga impedance differed
from the gb impedance by 16 % of its value at code 0 and by 50 % at code 31.
If the s nodes of all 26 pairs swing 150 mV in phase, that leaves an estimated
5 mV on ga - gb at code 0, where ga - gb is only 66 mV.

The source resistance of each line is set by its tap in the string. The gb tap
sees about 13 kohm, while the ga taps see 10 kohm at code 0 and 0.6 kohm at
code 31, next to vref. At 1 MHz these resistances are not small against the
capacitive reactance, so the two lines answer the same coupled current
differently.

Each line now has a series resistor after its switches, 12 kohm on ga and
5 kohm on gb, and 14.5 pF of MIM capacitance. The fixed resistors dominate both
lines, and the 7 kohm offset centers gb within the range of the ga taps. The
impedance difference is now 0.9 % at code 0, 1.6 % at code 15 and 7.4 % at
code 31 at tt, the lines read about 4.1 kohm at 1 MHz, and code 31 to 0 settles
in 7.9 us at slow_cold.

In the revised tune_gen the string runs from vref down to gb through a
buffer, each line has 20 kohm of isolation and 40 pF of decoupling, and
the line impedances at 1 MHz are listed by the ``tune_gen`` block in the
page Measurements.
