Measurements
============

Most figures on this page come from the schematic of the revision before
the core was drawn: every block as transistors with junction areas and
estimated wire loads, the summers' Miller capacitor at 20 um and the pairs
without their dummy fingers. The section Trim range, the tables of the pair
at the crossings and of tune_gen, and the section Crossings come from the
present revision, as each says. The page Layout gives the rows of the
revision that drew the core on its schematic and on its extracted core.
These runs made the figures below.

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
gate line, so the pairs' kappa stays between 2.5 and 4.1 and the corner at
code 18 spreads only from 2.84 to 4.60 MHz over the crossings (crossing run
of the present revision). Supply current, passband gain,
corner and both stability rows are met at every corner.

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
     - 158
     - 108
     - 200
   * - dummy pairs
     - 79
     - 54
     - 98
   * - seven OTRAs
     - 315
     - 237
     - 391
   * - bias
     - 35
     - 28
     - 39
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
     - 4
   * - OTRA sensing devices (xcg)
     - 203
     - 166
     - 225
   * - OTRA mirror diodes (xmir)
     - 157
     - 110
     - 202
   * - OTRA mirror outputs (xmir_out)
     - 157
     - 110
     - 203
   * - OTRA returns (xret)
     - 52
     - 27
     - 79
   * - total
     - 365
     - 269
     - 453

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
     - 3.68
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
     - 0.50
     - 0.58
     - 0.47
   * - output stage
     - 0.25
     - 0.21
     - 0.29
   * - compensation
     - 0.035
     - 0.035
     - 0.032
   * - whole OTRA
     - 5.68
     - 5.01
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
     - 0.81
     - 1.13
     - 997
     - -29.5
   * - c1_b2
     - 0.79
     - 1.62
     - 1034
     - -24.7
   * - l2_x
     - 0.80
     - 1.63
     - 1075
     - -24.4
   * - l2_b1
     - 0.08
     - 2.42
     - 1058
     - -42.8
   * - l2_b2
     - 0.81
     - 1.68
     - 1064
     - -24.8
   * - c3_y
     - 0.56
     - 1.54
     - 952
     - -29.6
   * - c3_b1
     - 0.08
     - 2.34
     - 1027
     - -52.8

At slow_cold and fast_hot Cp spans 1.29 to 2.92 and 1.04 to 2.04 pF, and
the input impedance 1133 to 1395 and 703 to 763 ohm. The supply gains add to -12.0
dB at tt.

Input offset over 30 fixed-seed samples is 0.73 to 1.01 mV sigma per
OTRA at tt (``offset`` block).

The OTRA's budget lines against the block run and the sign-off run. A
range spans tt, slow_cold and fast_hot, and the seven OTRAs where they are
measured in place.

.. list-table::
   :header-rows: 1

   * - Budget line
     - Planned
     - Measured
     - Held
   * - quiescent current
     - 200 uA or less
     - not printed for one OTRA; the filter takes 1.82 mA
     - not shown
   * - sensing device noise
     - 3.5 nV/rtHz or less
     - 1.67 to 2.20 nV/rtHz
     - yes
   * - class-AB devices, copies and return, per input
     - 2 pA/rtHz or less
     - 2.42 to 2.90 pA/rtHz, mostly the mirror
     - no
   * - input impedance at 2 MHz
     - 300 ohm or less, p and n within 5 %
     - 703 to 1395 ohm in place, p and n within 1.7 %
     - no; p and n yes
   * - local loops over -250 to +250 uA
     - 60 degrees or more
     - the clamp loops are not broken or swept
     - not shown
   * - input offset
     - 1 mV sigma or less
     - 0.71 to 1.08 mV sigma over 30 samples
     - no
   * - distortion with the real pairs
     - -50 dBc or better
     - filter THD -35.7 dBc at tt; the OTRAs with linear pairs -8.0 dBc
     - no
   * - loaded DC transresistance
     - 3 Mohm or more
     - 0.08 to 2.10 Mohm in place; 4.04 to 6.02 Mohm alone
     - no
   * - saturation margin
     - 50 mV or more
     - -92 mV at the THD peaks
     - no
   * - p/n path match
     - 0.1 % systematic, 1 degree at 12 MHz
     - 0.26 to 0.47 %, -8.9 to -6.3 degrees
     - no
   * - loop phase margin
     - 55 degrees or more
     - 55.5 degrees least, at the chosen and both end codes
     - yes
   * - supply to output in place
     - -45 dB or less each, -36 dB together
     - -24.4 to -52.8 dB each, -12.0 dB together
     - no

The least saturation margins at the THD peaks at tt (``saturation`` block)
are -76 mV (xc3.xotra_y.xcm_nsub) and -51 mV (xc3.xotra_y.xmir_out). At
slow_cold they are -92 mV (xc3.xotra_y.xmir_out) and -91 mV
(xc3.xotra_y.xmir). The clamp drive devices leave saturation as the clamps
take the common current at the peaks, and the mirror at slow_cold has too
little headroom above the input cascodes. The plan asks
for 50 mV inside saturation for every saturated device.

Distortion
----------

The ``linear_pairs`` block replaces each pair with one 5 kohm resistor into
its a input, so each OTRA input stage sees only the difference current and
its inputs lose their balance. The filter then gives -8.0, -9.6 and -13.4
dBc at tt, slow_cold and fast_hot, worse than with the real pairs. One pair
alone gives -42.9 to -38.4 dBc (table below), so the OTRAs set most of the
filter's distortion. From the ``dummies`` block, removing one dummy pair at
a time gives the THD and HD2 in this table at tt.

.. list-table::
   :header-rows: 1

   * - Dummy removed
     - THD, dBc
     - HD2, dBc
   * - none
     - -35.7
     - -39.7
   * - c1_y
     - -30.6
     - -32.6
   * - c1_b2
     - -34.9
     - -64.2
   * - l2_x
     - -33.1
     - -41.2
   * - l2_b1
     - -33.7
     - -40.3
   * - l2_b2
     - -29.1
     - -31.7
   * - c3_b1
     - -33.7
     - -37.6

One pair with its drains held at vcm, driven at 155 mV and 1 MHz, from the
``pair_crossings`` block at the five crossings of process and temperature,
with Vb at vcm + Vt + 0.214 V as tune_gen sets it at tt, in the block run of
the present revision:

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
     - 3.00
     - -42.2
     - -50.3
     - 0.235
     - 35
   * - ss_cold
     - 0.505
     - 4.05
     - -39.8
     - -45.0
     - 0.244
     - 27
   * - ff_hot
     - 0.362
     - 2.48
     - -42.9
     - -60.1
     - 0.208
     - 40
   * - ss_hot
     - 0.400
     - 2.46
     - -42.3
     - -52.0
     - 0.196
     - 40
   * - ff_cold
     - 0.467
     - 4.08
     - -38.4
     - -41.2
     - 0.264
     - 27

Tuning, bias and buffer
-----------------------

The tune_gen rows come from the block run of the present revision
(``make blocks`` with the tune_gen block at the three corners); the bias
and output buffer rows from the block run named above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - gb replica Vov, V
     - 0.216
     - 0.221
     - 0.215
   * - pair b device Vov, V
     - 0.214
     - 0.222
     - 0.211
   * - dV at code 0, mV
     - 79.0
     - 60.6
     - 94.6
   * - dV at code 31, mV
     - 332.8
     - 255.3
     - 398.4
   * - least step ratio of dV
     - 1.0435
     - 1.0435
     - 1.0435
   * - largest step ratio of dV
     - 1.0541
     - 1.0542
     - 1.0541
   * - vref current, uA
     - 5.9
     - 4.3
     - 7.8
   * - vref peak, 1 us ramp, code 31, uA
     - 48.8
     - 48.5
     - 52.0
   * - vref peak, vref before vdd, uA
     - 50.2
     - 36.9
     - 59.9
   * - gate lines settled after power-up, code 0, us
     - 14.1
     - 19.2
     - 9.2
   * - ga and gb impedance mismatch at 1 MHz, code 0, %
     - 2.8
     - 3.4
     - 2.2
   * - ga and gb impedance mismatch at 1 MHz, code 31, %
     - 3.4
     - 2.9
     - 4.9
   * - gb buffer phase margin, deg
     - 71
     - 77
     - 67
   * - replica loop phase margin (stability bench of the sign-off run), deg
     - 74
     - 80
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

Trim range
----------

Each pair works into an OTRA input of about 1 kohm, so the corner follows a
tap's height r above gb only as r / (1 + beta r), with beta from 0.36 at
fast_hot to 0.48 at slow_cold. cells/gen_tune_gen.py spaces the taps for
beta = 0.378, so that each code moves the corner, rather than ga - gb, by
about 4 %. The datasheet gives the corner at both ends of the code range and
the least and largest step at each corner. The design-failure note "Trim
range short of the slow_cold mismatch spread" tells how the range was
found.

The trim of each fixed-seed mismatch sample on the extracted core, from
``signoff sim signoff/shelf_ladder.toml ac --corner slow_cold --samples 30``
and the same with ``--at temp=85 --samples 10`` (ss, 1.62 V, 85 C, res and
cap high). The sign-off run holds samples 1 to 10 at slow_cold as the row
corner_mismatch_slow_cold.

.. list-table::
   :header-rows: 1

   * - Condition
     - nominal code
     - nominal corner, MHz
     - samples
     - codes
     - corners, MHz
     - corner at code 18, MHz
   * - slow_cold
     - 28
     - 3.95
     - 30
     - 24 to 30
     - 3.94 to 4.07
     - 2.52 to 3.18
   * - ss, 1.62 V, 85 C
     - 29
     - 4.00
     - 10
     - 28 to 30
     - 3.94 to 4.07
     - 2.60 to 2.73

Crossings
---------

The trim search at each crossing of the specification's ranges, from the
crossing run of the present revision (``make crossings``, one process per
crossing, every block on its schematic).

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
     - 3.98
     - 3.08
     - 4.05
     - -39.8
     - 748
     - 48
     - -56 (xotra.xcm_nsub)
   * - ff_hot_low_supply
     - 17
     - 3.94
     - 4.10
     - 2.48
     - -42.9
     - 887
     - 50
     - -87 (xotra.xcm_nsub)
   * - ff_passives_high
     - 25
     - 4.02
     - 3.13
     - 3.01
     - -41.7
     - 833
     - 44
     - -73 (xotra.xcm_nsub)
   * - ss_passives_low
     - 17
     - 4.03
     - 4.21
     - 2.99
     - -42.4
     - 798
     - 54
     - -84 (xotra.xcm_nsub)
   * - ss_hot_cap_high
     - 27
     - 3.98
     - 2.84
     - 2.46
     - -42.3
     - 972
     - 43
     - -89 (xotra.xcm_nsub)
   * - ff_cold_cap_low
     - 14
     - 3.97
     - 4.60
     - 4.08
     - -38.4
     - 688
     - 56
     - -79 (xotra.xmir_out)
   * - ss_cold_cap_low
     - 17
     - 4.00
     - 4.15
     - 4.05
     - -39.8
     - 686
     - 59
     - -85 (xotra.xmir_out)
