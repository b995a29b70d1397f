OTRA output stage sets the distortion
=====================================

With the common-mode clamps in place the THD bench still read about -17 dBc
at tt. In development runs with ideal gate lines, a single summer with its
real pairs gave -28.5 dBc, the same summer with a behavioural OTRA gave
-75 dBc, and a linear 4 mS transconductance from the gain node to the output,
added to every OTRA, took the filter from -16.7 to -32 dBc. The output stage
sets the distortion.

The transresistance at 1 MHz is about A/(1 + A) over s Cm, where A is the
output stage's voltage gain into its load of about 500 ohm. The summers have a
loop gain of only about 11 at 1 MHz, so A must hold steady over the whole
swing of +-330 uA. The static transfer of the first stage, with the output
held at vcm, showed why it did not:

======================  ========  ========  ========  ========
Output current          -330 uA   0         +200 uA   +330 uA
======================  ========  ========  ========  ========
gm, pull from a copy    1.0 mS    3.1 mS    0.9 mS    1.2 mS
gm, with the helper     3.9 mS    5.1 mS    5.0 mS    5.8 mS
======================  ========  ========  ========  ========

When sourcing, the pull device turned off 50 uA above rest, and from there
the push device worked alone, with an eighth of the stage's gm. When
sinking, the pull device could not pass 20 times its 17 uA subtraction, and
the push device was nearly off at the sinking peak.

The pull node now takes 35 uA less twice a quarter-size push copy, so the
pull device reaches 700 uA. A sourcing helper takes the same copy less 19 uA
into a PMOS diode and adds 40 times that current to the output, so the gm
stays near 4 to 6 mS over the swing. The helper works best when it idles
at a few uA: with 6 uA at tt a development run gave -38.8 dBc, and with the
helper off at rest -29 dBc, because its diode must first charge the helper
gate before it conducts.

The helper's idle current is the difference of two nearly equal currents,
the copy and the 19 uA source, and over the corners it runs from zero at
slow_cold to about 60 uA at fast_hot. With a 0.2 pF capacitor on the
helper gate (see "OTRA sourcing helper rings with the gate lines") the THD bench gives -30.0 dBc at tt,
-18.1 dBc at slow_cold and -41.1 dBc at fast_hot.

This is open. The helper's threshold must come from the pull node itself,
so that it tracks the point where the pull device turns off, and each of
the five OTRAs with a full-size output needs about 8 dB more: replacing the
stage of any one of them by the linear 4 mS stage gains only 1 to 2 dB.
