Output buffer distortion at slow_cold
=====================================

With the output stage cut to 51 uA at tt to meet the current limit at
fast_hot, the THD of a 150 mV, 1 MHz tone was -54.1 dBc at slow_cold, where
the stage carried only 35 uA against a peak load current of 17 uA. The second
harmonic set it (-54.2 dBc, the third -69.7 dBc).

The second harmonic comes from the class-A output stage. It scales with the
peak load current over the stage current, divided by the loop gain at 2 MHz.
Degenerating the sink did not help, because its Vgs still follows the same
current, and it cost phase margin at fast_hot.

The noise freed by the degenerated mirror moved current from the tail to the
output stage, now 56 uA at tt and 41 uA at slow_cold. The sink is now 16/0.5
in place of 21/1, which cuts its gate capacitance from 107 to 38 fF and adds
about 8 degrees of phase margin. That margin went into a smaller Miller
capacitor of 0.9 pF. THD at slow_cold is now -59.2 dBc.
