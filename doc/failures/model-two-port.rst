Model: OTRAs as two-ports with a real path ratio
================================================

The first model took each OTRA as Z(s) = Rm0 / ((1 + s Rm0 Cp)(1 + s / wp))
from p and n, a real p/n match e read at 100 kHz, Zin = Rin + s Lin at both
inputs and an ideal output. At tt, code 19, on the schematic it put the
corner at 4.79 MHz against the transistors' 3.99 MHz, 20 % high
(development run).

Cause: the pairs' common current, about three times the difference current,
flows into both inputs of every OTRA. The n path leads the p path by about
1.7 ns (2.2 degrees at 4 MHz, from the block's own p and n injections), and
that lead acting on the common current is as large as the difference
current near the corner. A real e leaves it out. The OTRA's output also
falls from 17 kohm at 1 kHz to about 370 ohm above 1 MHz, and the pairs'
far ends move with the other OTRAs' inputs, so a loaded transresistance
measured with the load to vcm does not hold in place: the block's two-port
predicted each output in place about 8 % low at 100 kHz.

Fix: M(s) = (1 + e)(1 + s tau_m) took the corner to -1.6 %. The OTRA is now
measured as a three-port (injections at p, n and the output, with its loads
outside the probes), and the network carries every output node, its pairs
and capacitances. On the schematic the model then lay within 0.7 % at tt.
