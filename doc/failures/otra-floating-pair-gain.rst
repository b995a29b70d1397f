Floating-pair output stage leaves too little transresistance
=============================================================

A floating class-AB pair between the push and pull gates removed the lag
of the copied pull current in the catch-mirror OTRA. Into its real load the
output stage then has a voltage gain of only about 0.7, because both
devices work into 450 ohm. The loaded Rm0 fell to 0.6 to 1.3 Mohm against
the 3 Mohm needed for the passband gain, the filter read -0.3 to -0.5 dB at
100 kHz, and the summers kept 36 to 45 degrees at 12 MHz. Lengthening the
second stage for gain slowed it and cost another 15 degrees. These are
development runs at tt with ideal gate lines and bias.
