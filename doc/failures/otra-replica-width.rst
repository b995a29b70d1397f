Inputs 14 mV above vcm from the replica's width
===============================================

With the replica scaled exactly to the input density, W = 1.2 um against
24 um, the OTRA inputs sat 14 mV above vcm, and vcm took 49 uA through the
dummy pairs.

The small replica falls in another width bin of the kit's model and has a
higher threshold than the input devices.

The replica is 1.6 um wide, which puts the inputs within 3 mV of vcm at
tt, slow_cold and fast_hot. A replica in the input devices' own bin would
remove the dependence on the model bins and is left for the next cut.
