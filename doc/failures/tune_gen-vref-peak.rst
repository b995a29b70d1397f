vref current while the gate lines charge
========================================

With the string at 60 kohm, a 10 uA pre-charge and a 2 uA replica reference
divider, vref peaked at 23 to 25 uA on the 1 us ramp at code 0 and on the late
vref ramp over tt, slow_cold and fast_hot. At the end of the ramp gbbuf had
reached only 0.6 V, so the string carried most of vref, and the ga line drew
its charge through the string as well. The pre-charge then stopped about 0.6 V
below vref at slow_cold, where its vdd-gated NMOS ran out of gate drive, and
the string alone carried gbbuf the last 0.3 V.

The string is now 72 kohm and the divider 1 uA, the pre-charge gives 30 uA and
turns off once the buffer sinks, and its two series devices are native, so
that it lifts gbbuf close to Vb at 1.62 V. The peak is 17.2 to 18.7 uA at code
0 on the 1 us ramp and 13.2 to 16.7 uA for a late vref over tt, slow_cold and
fast_hot. At code 31 the ga line charges from vref through one string segment,
the tree and the 20 kohm isolation, and the peak stays at 41 to 47 uA on the 1
us ramp. Holding that under 20 uA needs the ga line charged from vdd as well,
which the tree cannot do, so this case is still open.
