OTRA common-gate current too small for the THD swing
====================================================

With resistor returns of 7.7 kohm the common-gate devices carry 62 uA at
tt, about the 60 uA peak of the common current that the pairs push into
and pull out of both inputs at a 150 mV output. The THD bench at tt gives
-14 dBc at a 137 mV output peak.

On the outward peaks the p-path mirror carries almost twice its bias and
its devices leave saturation by 0.10 V behind the fixed cascode gate. On
the inward peaks the common-gate devices come close to cut-off. The first
cut avoided both with 98 uA sinks, which the 2 mA supply budget no longer
allows.

This is open. The fix is the pair of dead-zone common-mode clamps of the
development design, which take the common current peaks off the inputs
above and below vcm while leaving the idle current and the noise as they
are. The mirror's swing margin must then be checked again at slow_cold.
