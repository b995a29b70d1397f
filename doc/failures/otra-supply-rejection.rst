OTRA supply rejection through the Miller capacitor
==================================================

The psrr row asks for 30 dB with 20 mV of vdd ripple at 1 MHz, referred to
the passband gain. The filter gives 12.2 dB at tt (code 18, schematic). The
push device xpush, its copy and the helper all take their Vsg from the gain
node, and the Miller capacitor xmiller ties that node to the quiet output,
so the ripple reaches the output stage as if it were a signal on the gain
node. For the loop to hold the output still, the gain node must follow vdd,
and the capacitor then carries a current of 2 pi f Cc times the ripple. The
input has to supply this current, and the five OTRAs that see it add
almost in phase.

The ``inplace`` block bench at tt gives each OTRA's own supply to the filter
output at 1 MHz:

.. list-table::
   :header-rows: 1

   * - OTRA
     - before, dB
     - attempt 1, dB
     - attempt 3, dB
   * - c1_y
     - -29.4
     - -58.5
     - -56.3
   * - c1_b2
     - -23.8
     - -53.9
     - -52.8
   * - l2_x
     - -24.3
     - -54.4
     - -53.0
   * - l2_b1
     - -42.0
     - -73.2
     - -72.5
   * - l2_b2
     - -23.9
     - -54.2
     - -53.3
   * - c3_y
     - -29.6
     - -59.7
     - -58.2
   * - c3_b1
     - -52.4
     - -78.4
     - -75.3
   * - all, magnitudes added
     - -11.5
     - -41.5
     - -40.1

The target is -45 dB or less for each OTRA and -36 dB or less for all of
them together.

Note that the source of the PMOS output cascode (out_top) does not help.
The mirror device xmir_out is a current source to vdd, so out_top follows
vdd, and a capacitor from out to out_top carries the same ripple current
as before. With it the ``otra`` block bench gives -1.6 dB of open-loop
supply gain at tt, against -4.0 dB for the plain Miller capacitor. The
attempts below take the capacitor to cas_n instead, the source of the
n-side NMOS cascode xcas_n. That node stays with the inputs, so the
capacitor carries no ripple current when the output is still.

Attempt 1: Miller capacitor to cas_n
------------------------------------

xmiller was moved from gain to cas_n, and the zero resistor xmiller_zero
stayed in series with it. Sides and zero lengths were not changed. The
``otra`` block bench at tt gives -33.3 dB of open-loop supply gain, and the
transresistance capacitance falls from 1.52 to 1.13 pF, so the trimmed code
moves from 18 to 14.

The supply gains of every OTRA reach the target (see the table), but the
filter oscillates. In the psrr transient at tt the output carries 58 mV
peak to peak near 87 MHz, and the row reads 23.5 dB. The stability bench
at fast_hot gives -118.8 degrees (c3_b1 at code 0, 164.9 MHz). The first
crossings keep 85 degrees near 14 MHz at code 0, but every summer rises
back through unity between 119 and 165 MHz. The ac and thd benches were
not run on this circuit.

Attempt 2: Miller capacitor to cas_n, no zero resistor
------------------------------------------------------

The zero resistor was removed, because cascode compensation makes its own
left-half-plane zero at gm of xcas_n over Cc. The psrr row at tt reads
23.2 dB, again limited by an oscillation near 95 MHz. The stability bench at
fast_hot gives -162.4 degrees (l2_b2 at code 0, 192.7 MHz). Without the
resistor the recrossings move up to 175 to 210 MHz and get worse.

Attempt 3: Miller capacitor to cas_n, gain node held to vdd
-----------------------------------------------------------

On top of attempt 1, a MIM capacitor of side 22 um (0.97 pF) was added from
gain to vdd. It makes the gain node follow vdd and slows the inner loop.
The transresistance capacitance comes back to 1.56 pF, and the trimmed code
to 18. The figures, all from the schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench, corner
     - Before
     - Attempt 3
   * - psrr, dB
     - psrr, tt
     - 12.2
     - 44.0
   * - otra_stability, least margin, deg
     - stability, fast_hot
     - 58.4 (c1_b2, code 31)
     - -172.5 (l2_b2, code 0, 127.9 MHz)
   * - attenuation at 12 MHz, dB
     - ac, tt
     - 24.6
     - 23.9
   * - thd, dBc
     - thd, tt
     - -31.6
     - -28.7

The psrr transient at tt does not oscillate, but every loop at fast_hot
rises back through unity between 96 and 140 MHz, and at code 31 the
summers' first crossings fall to 43 to 48 degrees. The stopband and the
distortion are also worse.

Why the cascode node fails
--------------------------

With the capacitor on cas_n, the output stage sits inside an inner loop
(gain, out, xmiller, cas_n, xcas_n, gain) that has a third pole at cas_n.
At tt xcas_n runs 38 uA with a gm of 0.73 mS, and cas_n carries about
0.27 pF (the Cgs of xcas_n and the drain of the 240 um xcg_n), which puts
the pole near 430 MHz. The gain node carries only about 0.2 pF once the
Miller capacitor is gone, and with the output stage's gm of about 5 mS the
inner loop crosses unity far above that pole. It rings, and its peak in the
transresistance lifts the filter loops back through unity. The 0.97 pF on
the gain node moves the peak down but does not damp it.

A cascode node for the Miller current needs far less capacitance than
cas_n, for example a small common-gate device with its own bias current,
or the inner loop needs damping that does not cost the summers their
bandwidth. The circuit is unchanged until then.
