OTRA common-gate bias loop out of headroom
==========================================

The common-gate gate voltage was first set by a loop that compared the
average of the two inputs with vcm in a pfet_01v8_lvt pair. The loop
latched at a gate voltage of zero and then settled 50 mV below vcm.

The pair's drains can rise no higher than about 0.95 V, while the common
gates need 1.2 V. A level-shifted version reached the right voltage but
fed the signal's common motion back into both paths and doubled the
distortion.

The gates are now set open loop by a replica at the input current density
with its source on vcm, and a matched sink takes the replica current back
out of vcm. The inputs sit within 3 mV of vcm at all three corners.
