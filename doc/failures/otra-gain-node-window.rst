OTRA gain node squeezed between the cascodes
============================================

The gain node drives the push device directly, so it sits one push Vsg
below vdd. Above it the mirror output and its cascode need about 0.52 V at
fast_hot, and below it the n-side cascode, the common-gate device and the
0.5 V input need about 0.72 V at slow_cold.

A push device of L = 0.35 moves its Vsg by 0.38 V from slow_cold to
fast_hot, more than the 0.36 V that the two stacks leave. The first trials
put the n-side cascode 26 mV from triode at slow_cold or the mirror
cascodes 190 mV into triode at fast_hot.

The push device is 30/1 at about 45 uA. The longer channel halves the
short-channel threshold shift and the higher Vov takes out some of the
rest, so its Vsg moves about 0.32 V. The mirror is 60/1, wider than the
noise alone would ask, so its Vdsat at fast_hot leaves room for the
cascode.
