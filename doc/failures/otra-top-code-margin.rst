OTRA loop margins at the top tuning code
========================================

At the trimmed code every OTRA loop has 75 degrees or more at tt, but the
stability bench also breaks the loops at codes 0 and 31. At code 31 the
pairs' conductance is about 1.6 times the trimmed value, so the summers
cross unity near 42 MHz and keep only 34 to 42 degrees, and the c3
integrator 30 degrees at 82 MHz.

The summers' unity-gain frequency follows G over Cp, while the OTRA's
second poles do not move with the code. A Miller capacitor large enough
for code 31 slows the summers at the trimmed code, and the stopband
attenuation falls below 24 dB, because the summers' own pole at G over Cp
comes down towards 12 MHz.

With the class-AB output stage of "OTRA output stage sets the distortion" the
output stage's gm is about 5 mS, and the summers' zero resistor came down
from 7.1 to 3.5 kohm; at 7.1 kohm the higher gm gave a second crossing near
100 MHz with a negative margin. The c3 integrator, which also drives the
output buffer, has a Miller side of 18 um and a 1.2 kohm zero. The first
crossings at code 31 are now 55.8 degrees or more at tt and 42 to 44 degrees
for the summers at fast_hot, where code 12 is the trimmed code and code 31
is about 1.9 times its G.

This is open at fast_hot, and the loops also cross again between 155 and
190 MHz at tt code 0 and at fast_hot (see "OTRA sourcing helper rings with the gate lines").

The recrossings came from the zero resistor, and the summers now use a
20 um capacitor with 2.4 kohm and the c3 integrator 1.0 kohm (see "OTRA
loops rising through unity near 150 MHz"). The stability bench gives 55.5
degrees or more at every corner and code in the sign-off run.
