OTRA common-gate current too small for the THD swing
====================================================

With resistor returns of 7.7 kohm the common-gate devices carry 62 uA at
tt, about the 60 uA peak of the common current that the pairs push into
and pull out of both inputs at a 150 mV output. The THD bench at tt gave
-14 dBc at a 137 mV output peak.

On the outward peaks the p-path mirror carried almost twice its bias and
its devices left saturation by 0.10 V behind the fixed cascode gate. On
the inward peaks the common-gate devices came close to cut-off.

The OTRA now has dead-zone common-mode clamps. A PMOS detector compares the
mean of the inputs with vcm, and its 200 kohm loads of the reference design
are 600 kohm here, because with 200 kohm the PMOS clamps took no more than
1 uA at the THD peaks. With 600 kohm the two clamp pairs fought at rest (2.9
and 6.8 uA per input), so the NMOS clamp's subtraction is 10 % wider and the
PMOS clamp's source 7 % wider than the detector currents they are compared
with. Both clamps then idle at about 0.2 uA at tt and take 20 to 35 uA at the
peaks.

The clamps did not move the THD, -16.7 dBc with them against -16.5 dBc
without, and neither did an ideal common-mode absorber on every input in a
development run. The distortion comes from the output stage; see
"OTRA output stage sets the distortion". With the clamps the inputs run at 41 uA
instead of 65 uA, which lowers the noise of the mirror and frees current for
the output stage.

At slow_cold the clamps idle at 0.02 to 0.05 uA and at fast_hot at 1.4 uA
(NMOS) and 4.8 uA (PMOS), so the dead zone follows the corner. A reference
for the clamp gates that tracks the detector offset is still to be found.
