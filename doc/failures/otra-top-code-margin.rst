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

This is open. It needs second poles above about 100 MHz, which means a
faster output stage or mirror, before the Miller capacitor can be sized for
code 31.
