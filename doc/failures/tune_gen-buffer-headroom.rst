gb buffer input pair in triode at slow_cold
===========================================

The first gb buffer had PMOS loads 4 um wide and 8 um long. At ss, -40 C and
1.62 V their diode took 1.03 V, which left the drain of the input device on
gbbuf 24 mV above its source. The first stage lost its gain, and gb sat 48 mV
above the replica, so Vov_b of the pair's b device read 0.284 V against 0.235
V for the replica.

The loads are now 32 um wide and 8 um long, with a diode drop of about 0.8 V
at slow_cold, and the input pair is 8 um wide and 4 um long to cut the offset
from its unequal drain voltages. The output device is a standard-threshold
NMOS, whose gate near 0.85 V keeps the input pair's other drain in saturation.
gb now sits within 4 mV of the replica at tt, slow_cold and fast_hot.
