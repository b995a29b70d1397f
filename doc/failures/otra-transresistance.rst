OTRA transresistance with plain cascodes
========================================

Without the boosters the loaded transresistance Rm0 in the block bench is
about 2 Mohm at tt, against 6.9 Mohm for the first cut, and the loss it
causes in the passband was -0.43 dB at tt and near -0.95 dB at slow_cold
and fast_hot before correction.

The lvt PMOS cascodes give an intrinsic gain of about 60 at L = 1, but the
mirror sits only 60 to 80 mV inside saturation, where its output
resistance is low, so the mirror side of the gain node is a few Mohm. The
output stage gain into the pairs is only about 2, so the Miller capacitor
also counts about one and a half times in the transresistance
capacitance.

The mirror output device is 0.5 % wider than its diode, which adds
about 0.35 dB to the passband and brings it to +0.08 dB at tt, -0.28 dB at
slow_cold and -0.24 dB at fast_hot. The correction tracks the loss only as
far as Rm0 does, and the 3 Mohm target is missed. A gain booster on the
cascodes whose reference follows Vdsat is the next step.
