Output buffer noise over budget
===============================

The first cut, with a 20 uA tail and a 10 uA NMOS load per side, gave
68 uVrms of output noise from 10 kHz to 8 MHz at typical conditions, against
a limit of 55 uVrms.

Each NMOS load transistor contributed 34 uVrms and each input transistor
27 uVrms. The loads ran at a transconductance of 0.68 times that of the pair,
and their thermal noise is higher per unit gm than the pair's.

The tail now carries 40 uA, and the pair is twice as wide and half as long,
which keeps it in weak inversion at 340 uS. The loads are sized for a
transconductance of 0.57 times the pair's. Noise is now 37 uVrms at typical conditions and 42 uVrms
in the fast hot corner.
