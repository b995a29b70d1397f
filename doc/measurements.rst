Measurements
============

Every figure on this page comes from the schematic: every block as
transistors with junction areas and estimated wire loads, and no layout.
Three runs made them.

* The sign-off run, ``signoff run signoff/shelf_ladder.toml``, gives the
  rows of the specification at tt, slow_cold and fast_hot and the mismatch
  rows at tt. Its table is in the README. The noise breakdowns below are
  its noise bench's notes.
* The block run, ``make blocks``, here run as one process per corner, gives
  the block figures at the three corners. The OTRA and pair benches use the
  gate voltages of code 18 and 10 uA of bias; the in-place benches run the
  whole filter at code 18.
* The crossing run, ``make crossings``, here run as one process per
  crossing, gives each block's shortest bench and the trim search at the
  seven crossings of the specification's ranges.

How the filter behaves
----------------------

The filter tunes to 4 MHz at every corner and crossing with a replica-set
gate line, so the pairs' kappa stays near 2.6 to 4.3 and the untrimmed corner
spreads only from 3.11 to 4.73 MHz. Supply current,
passband gain, corner and both stability rows are met at every corner.

The open rows come from the OTRA. Its common-gate inputs run at 41 uA in
weak inversion, and the PMOS mirror that forms the current difference
carries that current, so the mirror's noise sets most of the OTRAs' share.
The inputs show about 1 kohm at 2 MHz, which with the summers' bandwidth
flattens the stopband above about 8 MHz. The class-AB output stage with its
sourcing helper drives the pairs' 330 uA peaks, but its gain still falls
over the swing, and the push device's gate follows the quiet output, so
supply ripple reaches the output almost unattenuated.

Noise
-----

Integrated output noise from 10 kHz to 8 MHz at the trimmed code, by block,
in uVrms.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - slow_cold
     - fast_hot
   * - pairs
     - 157
     - 106
     - 204
   * - dummy pairs
     - 79
     - 53
     - 101
   * - seven OTRAs
     - 315
     - 233
     - 400
   * - bias
     - 36
     - 29
     - 41
   * - output buffer
     - 34
     - 31
     - 34
   * - tune_gen
     - 7
     - 5
     - 13
   * - bench sources
     - 3
     - 2
     - 3
   * - OTRA sensing devices (xcg)
     - 203
     - 164
     - 229
   * - OTRA mirror diodes (xmir)
     - 157
     - 108
     - 207
   * - OTRA mirror outputs (xmir_out)
     - 156
     - 108
     - 208
   * - OTRA returns (xret)
     - 52
     - 26
     - 81
   * - total
     - 364
     - 265
     - 464

The OTRA's own input-referred current noise at 1 MHz by role, from the
``otra`` block with the pairs' conductance at each input made noiseless,
in pA/rtHz for both inputs together. The sensing figure is also given as
the voltage noise of one sensing device across the 690 ohm of pairs at its
input.

.. list-table::
   :header-rows: 1

   * - Role
     - tt
     - slow_cold
     - fast_hot
   * - sensing
     - 4.05
     - 3.42
     - 4.51
   * - sensing, nV/rtHz each
     - 1.98
     - 1.67
     - 2.20
   * - copies
     - 3.69
     - 3.37
     - 3.98
   * - return
     - 0.65
     - 0.56
     - 0.72
   * - class-AB clamps
     - 0.32
     - 0.25
     - 0.66
   * - bias
     - 0.52
     - 0.60
     - 0.49
   * - output stage
     - 0.26
     - 0.23
     - 0.30
   * - compensation
     - 0.038
     - 0.039
     - 0.035
   * - whole OTRA
     - 5.68
     - 5.02
     - 6.24

The plan's lines are 3.5 nV/rtHz for each sensing device and 2 pA/rtHz
per input for the class-AB devices, copies and returns together.

OTRAs in place
--------------

Each OTRA in the filter at code 18, from the ``inplace`` block at tt.

.. list-table::
   :header-rows: 1

   * - OTRA
     - Rm0, Mohm
     - Cp, pF
     - input at 2 MHz, ohm
     - supply to output at 1 MHz, dB
   * - c1_y
     - 0.80
     - 1.10
     - 1000
     - -29.4
   * - c1_b2
     - 0.78
     - 1.67
     - 1037
     - -23.8
   * - l2_x
     - 0.80
     - 1.57
     - 1075
     - -24.4
   * - l2_b1
     - 0.08
     - 2.62
     - 1058
     - -42.0
   * - l2_b2
     - 0.80
     - 1.73
     - 1065
     - -23.9
   * - c3_y
     - 0.56
     - 1.51
     - 953
     - -29.6
   * - c3_b1
     - 0.08
     - 2.40
     - 1028
     - -52.7

At slow_cold and fast_hot Cp spans 1.27 to 2.89 and 1.00 to 2.02 pF, and the input
impedance 1144 to 1406 and 700 to 761 ohm. The supply gains add to -11.5
dB at tt.

Input offset over 30 fixed-seed samples is 0.72 to 1.06 mV sigma per
OTRA at tt (``offset`` block).

The least saturation margins at the THD peaks at tt (``saturation`` block)
are -146 mV (xl2.xotra_b2.xhelp_src), -76 mV (xc3.xotra_y.xcm_nsub). At slow_cold they are -148 mV (xl2.xotra_x.xhelp_src), -97 mV (xc3.xotra_y.xmir_out), -96 mV (xc3.xotra_y.xmir). The helper's source is meant
to leave saturation when the helper turns on, but the plan asks for 50 mV
inside saturation for every saturated device.

Distortion
----------

The ``linear_pairs`` block replaces each pair with one 5 kohm resistor into
its a input, so each OTRA input stage sees only the difference current and
its inputs lose their balance. The filter then gives -15.2, -12.5, -15.6 dBc at tt,
slow_cold and fast_hot, worse than with the real pairs. One pair alone
gives -43.7 to -41.0 dBc (table below), so the OTRAs set most of the filter's
distortion. From
the ``dummies`` block, removing one dummy pair at a time gives the THD and
HD2 in this table at tt.

.. list-table::
   :header-rows: 1

   * - Dummy removed
     - THD, dBc
     - HD2, dBc
   * - none
     - -35.5
     - -40.8
   * - c1_y
     - -30.7
     - -33.0
   * - c1_b2
     - -35.2
     - -53.1
   * - l2_x
     - -35.0
     - -42.7
   * - l2_b1
     - -33.4
     - -40.8
   * - l2_b2
     - -28.7
     - -31.7
   * - c3_b1
     - -33.6
     - -39.0

One pair with its drains held at vcm, driven at 155 mV and 1 MHz, from the
``pair_crossings`` block at the five crossings of process and temperature:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Vt, V
     - kappa
     - THD, dBc
     - HD2, dBc
     - HD2 null at Vov_b, V
     - least triode margin, mV
   * - tt_27
     - 0.430
     - 3.17
     - -43.7
     - -62.4
     - 0.235
     - 48
   * - ss_cold
     - 0.505
     - 4.31
     - -42.0
     - -53.2
     - 0.244
     - 40
   * - ff_hot
     - 0.362
     - 2.60
     - -43.1
     - -51.4
     - 0.208
     - 52
   * - ss_hot
     - 0.400
     - 2.58
     - -42.1
     - -47.3
     - 0.196
     - 52
   * - ff_cold
     - 0.467
     - 4.34
     - -41.0
     - -45.6
     - 0.264
     - 40

Tuning, bias and buffer
-----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - gb replica Vov, V
     - 0.229
     - 0.233
     - 0.229
   * - pair b device Vov, V
     - 0.227
     - 0.234
     - 0.226
   * - dV at code 0, mV
     - 97.7
     - 74.3
     - 117.4
   * - dV at code 31, mV
     - 329.5
     - 250.7
     - 396.1
   * - least step ratio
     - 1.040
     - 1.040
     - 1.040
   * - largest step ratio
     - 1.040
     - 1.040
     - 1.040
   * - vref current, uA
     - 5.8
     - 4.2
     - 7.6
   * - vref peak, 1 us ramp, code 31, uA
     - 52.9
     - 54.5
     - 54.7
   * - vref peak, vref before vdd, uA
     - 55.9
     - 43.5
     - 64.4
   * - gate lines settled after power-up, code 0, us
     - 14.8
     - 20.1
     - 9.7
   * - ga and gb impedance mismatch at 1 MHz, code 0, %
     - 2.7
     - 3.3
     - 2.0
   * - ga and gb impedance mismatch at 1 MHz, code 31, %
     - 3.9
     - 3.2
     - 5.4
   * - gb buffer phase margin, deg
     - 71
     - 76
     - 67
   * - bias output, uA
     - 9.81
     - 7.30
     - 13.14
   * - bias worst output error, %
     - 1.09
     - 1.14
     - 1.23
   * - output buffer phase margin, deg
     - 79
     - 85
     - 72
   * - output buffer THD, dBc
     - -66.3
     - -59.2
     - -72.5
   * - output buffer supply rejection, dB
     - 65.6
     - 64.2
     - 66.5
   * - output buffer noise, uVrms
     - 33.8
     - 31.1
     - 34.7

Crossings
---------

The trim search at each crossing of the specification's ranges, from the
crossing run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - code
     - corner, MHz
     - corner at code 18, MHz
     - pair kappa
     - pair THD, dBc
     - OTRA input at 2 MHz, ohm
     - vref peak, uA
     - least OTRA margin, mV
   * - ss_cold_high_supply
     - 25
     - 4.01
     - 3.26
     - 4.31
     - -42.0
     - 753
     - 52
     - -160 (xotra.xhelp_src)
   * - ff_hot_low_supply
     - 14
     - 4.00
     - 4.56
     - 2.60
     - -43.1
     - 896
     - 54
     - -198 (xotra.xhelp_src)
   * - ff_passives_high
     - 21
     - 3.96
     - 3.62
     - 3.18
     - -43.6
     - 836
     - 48
     - -189 (xotra.xhelp_src)
   * - ss_passives_low
     - 14
     - 3.95
     - 4.50
     - 3.15
     - -43.6
     - 807
     - 59
     - -167 (xotra.xhelp_src)
   * - ss_hot_cap_high
     - 26
     - 3.97
     - 3.11
     - 2.58
     - -42.1
     - 978
     - 47
     - -168 (xotra.xhelp_src)
   * - ff_cold_cap_low
     - 10
     - 4.03
     - 5.19
     - 4.34
     - -41.0
     - 694
     - 60
     - -194 (xotra.xhelp_src)
   * - ss_cold_cap_low
     - 15
     - 4.02
     - 4.44
     - 4.31
     - -42.0
     - 694
     - 65
     - -168 (xotra.xhelp_src)
