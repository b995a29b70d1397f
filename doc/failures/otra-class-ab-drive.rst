OTRA pull device left behind by a floating class-AB control
===========================================================

A floating class-AB control between the gain node and the pull device's
gate was tried first. With only the gain node driven, the pull gate moved
27 % as far as the gain node, so the pull device did little and the output
stage gain fell below one.

The floating pair is a current source by design and passes the signal to
its far side only through the small gm of its PMOS half. It needs a second
drive current at the far node, which this input stage does not have.

The pull gate is now driven by a current subtraction: a diode takes a fixed
20 uA less a sixth of a copy of the push current, and the pull device
mirrors it 30 times. The quiescent current depends on mirror ratios only,
not on the supply.
