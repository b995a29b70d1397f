Stopband attenuation set by the OTRA's speed
============================================

The first-cut OTRA gave 32 dB at 12 MHz. The first revision gave 23.6 dB at
tt and 22.4 dB at slow_cold after the trim, where 24 dB is asked.

Each summer closes its loop at about G over Cp, 20 to 25 MHz here, so it
lags by about 30 degrees at 12 MHz. The integrators were ruled out: their
split between internal and external capacitance and their zero resistor
each moved the attenuation at a 4 MHz corner by less than 0.3 dB.

A Miller capacitor of side 16 um instead of 20 um in the summers gives
about 3 dB more at a 4 MHz corner but takes the summers to about 40
degrees at fast_hot. With the faster class-AB output stage the output
stage's gain is higher, so the same 20 um capacitor gives a smaller Cp, and
the summers' zero resistor is 3.5 kohm. The ac bench now reads 24.8 dB at
tt. A side of 17 um gave 26.9 dB in a development run but only 27 to 30
degrees at code 31.

With the revised OTRA the summers used a 21 um capacitor and a 2.4 kohm
zero. When the sourcing helper stopped idling in conduction (see
"Whole-filter mode near 170 MHz through the gate lines and the helper"),
the function bench's margin fell to -0.46, -0.37 and -0.29 dB at tt,
slow_cold and fast_hot. A side of 19 um gave +0.28 dB at tt but 49.7
degrees at fast_hot. A side of 20 um gave -0.13, -0.32 and +0.19 dB with
55.5 degrees at fast_hot, each a function or stability bench run at one
corner, and is the one kept. The margin at slow_cold is open.
