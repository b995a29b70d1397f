gb line fed from the buffer output
==================================

With gb driven by the replica buffer, the earlier match of the two gate lines
no longer held. gb left the buffer through five always-on gates and 40 kohm,
and ga through the tree and 36 kohm, each line with 7.3 pF of MIM capacitance.
At 1 MHz the lines differed by 3.5 % at code 0 and 6.8 % at code 31 at tt.
Most of that was capacitance: the a devices sit deeper in inversion than the b
devices and carry 1.5 to 3 pF more gate capacitance. A 2.3 pF MIM capacitor on
gb alone brought the difference to 0.4 to 2.3 %, but the 36 kohm lines settled
with a time constant of about 2.3 us, and dV reached 1 % of its final value 16
us after a 1 us power-up ramp at tt and 20 us at slow_cold.

gb now leaves through a twin of the string and tree with both ends on gbbuf.
It carries no current and shows the gb line the same source resistance at
every code that the ga tap shows its line. With 4 kohm of isolation the lines
settled fast, but they differed by 24 % at code 31 at tt and 31 % at fast_hot,
with the same current injected into both lines. The ga tap at code 31 sits one
segment below vref, which is an AC ground, while the twin's tap sits on gbbuf,
whose output impedance at 1 MHz is that of the buffer above its crossover.

The isolation is now 20 kohm on each line. The lines differ by 1.3 to 3.6 % at
codes 0 and 15 and by 3.7 to 8.9 % at code 31 over tt, slow_cold and fast_hot,
code 31 to 0 settles to 1 % in 12 us at slow_cold, and dV reaches 1 % of its
final value 10 us after a 1 us power-up ramp at tt and 14 us at slow_cold.
