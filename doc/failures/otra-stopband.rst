Stopband attenuation set by the OTRA's speed
============================================

The first-cut OTRA gave 32 dB at 12 MHz. The revised OTRA gives 23.6 dB at
tt and 22.4 dB at slow_cold after the trim, where 24 dB is asked.

Each summer closes its loop at about G over Cp, 20 to 25 MHz here, so it
lags by about 30 degrees at 12 MHz. The integrators were ruled out: their
split between internal and external capacitance and their zero resistor
each moved the attenuation at a 4 MHz corner by less than 0.3 dB.

A Miller capacitor of side 16 um instead of 20 um in the summers gives
about 3 dB more at a 4 MHz corner but takes the summers to about 40
degrees at fast_hot. The Miller zero resistor of 7.1 kohm gained 4 degrees there and
0.3 dB of attenuation. This is open, together with the top-code margin.
