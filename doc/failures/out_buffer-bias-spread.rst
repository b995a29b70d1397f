Output buffer current follows the bias spread
=============================================

The first cut was sized with an ideal 10 uA reference. Fed from the bias
block, whose constant-gm current is 7.3 uA at slow_cold and 13.1 uA at
fast_hot, it drew 187 uA at fast_hot against the limit of 150 uA.

Two effects widened the spread further. The PMOS copies had L = 2 and drain
voltages far from the diode's, so the tail ran at 3.9 times ib at slow_cold
and 4.8 times at fast_hot. A half-width NMOS copy of ib (4 um against 8 um)
ran 9 % low at slow_cold from the narrow-width shift of its threshold.

ib now goes into four identical 2/4 units, and a fifth unit makes the copy,
so the PMOS diode takes a quarter of ib. The PMOS mirrors have L = 3. The
tail holds 3.7 to 4.0 times ib and the output stage 5.6 to 5.8 times over the
three corners, and the quiescent current, ib included, is 107 uA at tt,
77 uA at slow_cold and 146 uA at fast_hot.
