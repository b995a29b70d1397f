Whole-filter mode near 170 MHz through the gate lines and the helper
====================================================================

Ten of the 30 mismatch samples of the offset bench failed to settle in the
sign-off run: their output carried 3.6 mV peak to peak at 155 MHz after
power-up, and several runs of the bench timed out. The stability bench had
passed at every corner, because it runs at the nominal operating point and
at codes 0, the trimmed code and 31 only.

Breaking the seven OTRA loops one at a time at tt and code 18 showed the
same sharp peak at 168 to 172 MHz in every loop, with |T| of 0.8 to 1.08
and a crossing at 13 degrees in the c1 integrator's loop. A voltage
injected at one OTRA output moved the gate lines ga and gb 325 times more at
the peak than between 40 and 80 MHz, and vcm 620 times more. The pairs put
about 24 pF of gate capacitance on each line against 7.2 pF of decoupling,
so above a few MHz the lines follow the common part of the signals, and
through every pair they close one loop around all seven OTRAs. No single
OTRA output breaks it.

Two changes were tried in development runs at tt and code 18:

* 100 pF on vcm at the IP's pin brought the peak of the injected response
  down from 22 to 6.2, and 20 pF made it worse. The vcm source stays as it
  is.
* 40 pF on each gate line brought it to 3.9, and the loops' peaks to 0.57
  to 0.64 near 150 MHz. tune_gen now has 22 squares of 30 um on each line.

With the decoupling the sample that oscillated still oscillated in the
power-up transient, with 5.4 mV peak to peak at the output. In that sample
mismatch raises the push current of an OTRA past the sourcing helper's
threshold at rest, and with the helper conducting the output stage has
several times its usual gm. The power-up transient of that sample, each a
development run at tt, gave:

.. list-table::
   :header-rows: 1

   * - Change to the helper
     - Output after power-up
     - THD at tt, slow_cold, fast_hot (dBc)
   * - none
     - 5.4 mV peak to peak
     - -35.7, -24.0, -33.8
   * - removed
     - settled, no ripple
     - -13.0, -9.8, -24.0
   * - gate capacitor 0.45 pF instead of 0.2 pF
     - 4.6 mV peak to peak
     - -34.0, -18.4, -32.0
   * - helper half as wide
     - 5.3 mV peak to peak
     - -28.3, -17.7, not run
   * - threshold 25 uA instead of 19 uA
     - not finished
     - -21.7, -16.7, -34.6

The THD row depends on the helper, so it could not simply go. The helper
needed a threshold that mismatch cannot reach.

At rest the old helper's mirror drew 18.1 uA against 17.9 uA from its
source, so its threshold sat about 1 % from the rest point and was set by
two devices of 0.5 um2. In the oscillating sample four OTRAs had their
helper conducting at rest, up to 34.5 uA, and the whole filter rang at
143 MHz on every gain node, helper gate and vcm.

The fix is a catch device on the pull node. It hands the helper diode
whatever the copy mirror draws beyond the pull diode's share, which is
exactly the current that the pull device gives up, and both the pull device
and the helper mirror their share 20 times. The stage keeps about ten times
the push device's gm however mismatch splits the rest current, and the
helper idles at 4.7 to 5.7 uA. A replica of two diodes at about 0.5 uA sets
the split. A replica device of half and of a quarter of the catch's width
left the helper idling at 11 to 16 uA, and one of twice its width at 2.5 uA
let a 23 MHz tail after power-up grow to 136 uV.

All 30 samples of the offset bench now settle, and THD improves at
slow_cold and fast_hot. The old helper's idle gm had widened the summers'
band, so the stopband at 12 MHz lost about 0.2 dB in the ac bench at the
same Miller capacitor. The summers' capacitor went from 21 to 20 um, which
keeps 55 degrees at fast_hot (see "Stopband attenuation set by the OTRA's
speed").
