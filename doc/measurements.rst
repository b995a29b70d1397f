First-cut measurements
======================

All figures on this page come from the schematic: every block as transistors
with junction areas and estimated wire loads, and no layout. Three runs made
them.

* The sign-off run, ``signoff run signoff/shelf_ladder.toml``, gives the rows
  of the specification at tt, slow_cold and fast_hot and the mismatch rows
  at tt. Its table is in the README.
* The block run, ``make blocks``, gives the block figures at the three
  corners. Its OTRA and pair benches use ideal sources for their bias and
  gate lines: 10 uA into the OTRA at every corner, and the gate voltages of
  code 18 (Va 1.403 V, Vb 1.270 V).
* The crossing run, ``make crossings``, gives the code that the trim search
  reaches and the pair and OTRA figures at the crossings of the
  specification's ranges.

The figures marked "printed by the deck" are computed by ngspice in the
block deck itself; every other figure is computed by the Python measurement
code from the raw files.

How the first cut behaves
-------------------------

The whole filter tunes to 4 MHz at every corner and crossing, and its
response has the Butterworth shape: 26 to 29 dB of attenuation at 12 MHz
with the corner at 4 MHz. At tt it meets its main function from power-up
with 0.26 dB of margin.

Most other rows are open, and they share one cause. The fixed gate line Vb
of 1.27 V must clear the triode edge at slow_cold, so at tt and fast_hot
each pair carries kappa = 6 to 7 times its nominal conductance in its two
devices. That common current reaches both inputs of every OTRA, about 60 uA
at the THD test, and each OTRA output drives about 450 ohm of pairs with
330 uA peaks. The first-cut OTRA meets this with class-A common-gate inputs
of 98 uA each and a 120 uA class-AB output, which costs 2.8 mA and gives
about 10 pA/rtHz of current noise, and whose output stage still runs out of
linear range at the THD peaks. The architecture names the next step: a gate
line Vb that tracks the pair threshold, which brings kappa to about 3 and
halves every one of these currents.

Pair linearity and matching
---------------------------

One pair with its drains held at vcm, driven at 155 mV and 1 MHz, from the
block run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - conductance at code 18, uS
     - 125.7
     - 195.0
     - 91.8
   * - kappa, (ga + gb) / (ga - gb)
     - 6.07
     - 4.86
     - 7.21
   * - conductance change at -155 mV, %
     - -7.7
     - -7.7
     - -8.1
   * - conductance change at +155 mV, %
     - -3.1
     - -7.5
     - -1.3
   * - THD of the difference current, dBc
     - -41.5
     - -43.1
     - -39.4
   * - least Vdsat - Vds over the swing, V
     - 0.130
     - 0.066
     - 0.188

At the ss, -40 C crossing with res and cap low the pair reads as at
slow_cold, -43.1 dBc with 0.066 V of triode margin, since neither the
passives nor the supply reach it. Twenty mismatch samples at tt give a
conductance sigma of 0.60 %.

OTRA in place
-------------

One OTRA with the conductance of its pairs at each input and two pairs of
load, open loop at signal frequencies, from the block run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - slow_cold
     - fast_hot
   * - loaded transresistance at 1 kHz, Mohm
     - 3 or more
     - 6.89
     - 11.4
     - 0.47
   * - p/n path match at 100 kHz, %
     - 0.1
     - -0.022
     - -0.011
     - -0.56
   * - p/n phase at 12 MHz, deg
     - 1
     - -1.78
     - -1.34
     - -5.23
   * - input resistance at 2 MHz, ohm
     - 500
     - 637
     - 524
     - 729
   * - transresistance capacitance at 2 MHz, pF
     -
     - 0.54
     - 0.56
     - 0.74
   * - supply to output at 1 MHz, dB
     - -14
     - -4.7
     - -3.6
     - -8.7
   * - input current noise at 1 MHz, pA/rtHz
     - 2
     - 10.4
     - 8.5
     - 27.3

At fast_hot the lvt PMOS threshold falls to about 0.27 V, and the
single-transistor boosters of the mirror hold its drains at their own Vsg
of 0.12 V. The mirror then runs in triode, which explains the fast_hot
column and the gain row's -1.4 dB there.

The transresistance capacitance sets much of the corner. The integrators'
own capacitors are 0.62, 1.9 and 0.62 pF, against tau G of 2.5, 5.0 and
2.5 pF at code 18 and tt. The OTRAs' Miller capacitors, larger in the
integrators to keep their loops stable, and the delay of the summers carry
the rest, so the corner moves with the OTRA's output stage gain as well as
with the MIM capacitors. The model is to separate the two.

Least Vds - Vdsat of the OTRA's devices over the THD swing, from the same
run: the booster loads of the common-gate cascodes sit 0.16 V (tt) and
0.25 V (slow_cold) inside triode by design, since they only bias the
boosters. Of the signal devices, the mirror's output cascode leaves
saturation by 0.08 V at tt, the n-side cascode by 0.16 V at slow_cold, and
the mirror itself by 0.20 V at fast_hot.

The other blocks
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - bias: output current at 0.6 V, uA
     - 10.00
     - 7.42
     - 13.50
   * - bias: supply current, uA
     - 90.0
     - 66.6
     - 121.5
   * - bias: least Vds - Vdsat, V (printed by the deck)
     - 0.067
     - 0.066
     - 0.050
   * - tune_gen: dV at codes 0 and 31, mV
     - 65.6, 221.2
     - 65.7, 221.6
     - 65.5, 220.8
   * - tune_gen: current from vref, uA
     - 15.0
     - 13.6
     - 17.0
   * - out_buffer: phase margin alone, deg
     - 79.2
     - 71.7
     - 74.5
   * - out_buffer: THD at 150 mV and 1 MHz, dBc
     - -65.9
     - -63.1
     - -65.6
   * - out_buffer: supply current, uA (printed by the deck)
     - 139
     - 132
     - 145
   * - out_buffer: noise, uVrms (printed by the deck)
     - 36.7
     - 30.7
     - 41.5

Every step of tune_gen lies within 1.03997 and 1.04004 of the one below it
at all three corners. The start-up bench gives a peak vref current of
52 uA on the 1 us ramp, the charge of the decoupled gate lines, and 15 uA
on the 1 ms ramp.

Crossings
---------

The code that the trim search reaches, from the crossing run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Corner at code 18, MHz
     - OTRA transresistance, Mohm
   * - ss, -40 C, 1.98 V, res and cap high
     - 10
     - 5.25
     - 17.3
   * - ff, 85 C, 1.62 V, res and cap low
     - 28
     - 2.77
     - 0.53
   * - ff, 27 C, res and cap high
     - 26
     - 3.01
     - 2.48
   * - ss, 27 C, res and cap low
     - 12
     - 4.96
     - 13.1
   * - ss, 85 C, res and cap high
     - 29
     - 2.71
     - 7.04
   * - ff, -40 C, res and cap low
     - 6
     - 6.20
     - 6.05

Every crossing tunes to within 1.3 % of 4 MHz, two codes from the top at
worst. The fast crossings at 85 C share the mirror's triode problem of
fast_hot. The filter's own rows have not yet been run at the crossings.

Sign-off run
------------

The mismatch rows at tt: the passband gain spreads from -1.61 to +1.51 dB
over 10 samples, THD from -26.1 to -13.7 dBc, and the output offset has a
sigma of 99 mV over 30 samples. An OTRA's offset current from its 98 uA
sinks and its mirror, about 2 uA, gives 16 mV at its output, and the input
offset between its two common-gate devices is multiplied by kappa G.
