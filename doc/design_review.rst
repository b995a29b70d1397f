Design review
=============

The plan of shelf-ladder went through a design review before any circuit
design, and again after the first cut. Each row names the test or run that
now covers it. Figures quoted here come from the schematic at tt unless
another corner is named, and the runs that made them are listed in the page
Measurements.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - The pair's even-order terms do not cancel exactly, and at slow_cold
       the kit's Vdsat leaves the b device 13 to 18 mV at the 155 mV peak.
     - breaks thd
     - gb comes from an nfet_01v8_lvt replica at vcm + Vt + 0.21 V, about
       20 mV under the pair's HD2 null at tt, so the b device clears the
       triode edge by 27 mV or more at every crossing. The pair alone gives
       -42.9 to -38.4 dBc at the five crossings of process and temperature.
     - ``pair`` and ``pair_crossings`` blocks; thd rows at every corner.
   * - DR-2
     - Noise budgeted at tt, not fast_hot, and a class-AB common-gate input
       gives about 4 pA/rtHz, not 2.
     - breaks noise
     - Not closed, see FC-1 and FC-2.
     - noise rows at every corner; ``otra`` block prints the OTRA's current
       noise and its shares by role.
   * - DR-3
     - Integrator loops level off at C/Cp and cross at 0.5 to 1.4 GHz with
       20 to 50 degrees; Cp moves the corner.
     - breaks otra_stability
     - Confirmed in the first cut. The integrators pass their own Miller
       capacitor and zero to the OTRA (sides 15, 20 and 18 um), and their
       own capacitors are 0.8, 1.57 and 0.8 pF.
     - Stability bench breaks all seven OTRA outputs, the output buffer and
       the gb buffer at the chosen code and both end codes.
   * - DR-4
     - An uncascoded gain node gives a loaded Rm0 of 65 to 200 kohm.
     - breaks gain
     - An NMOS cascode on each input path and a cascoded PMOS mirror into
       the gain node. Loaded Rm0 in place is 0.08 to 0.81 Mohm at tt, under the
       3 Mohm budget, and the gain row is met at every corner.
     - ``inplace`` block prints Rm0; gain rows.
   * - DR-5
     - The pairs' common current passes through the OTRA's current
       difference, so a p/n path error costs kappa times itself.
     - breaks gain_mismatch
     - Both input drains sit at one cascode bias and both mirror halves at
       equal Vds. Systematic match is 0.45 % at 100 kHz and
       -7.3 degrees at 12 MHz, against 0.1 % and 1 degree.
     - Block ``otra`` prints the match at 100 kHz and 12 MHz; gain_mismatch;
       the model bench fits M(s) at every corner, and the planted mirror
       fault fails the model's gain row.
   * - DR-6
     - Unbalanced inputs turn the common even-order current into an output
       error; input resistance budget 500 ohm.
     - breaks thd
     - Dummy pairs and balancing capacitors built as planned. The common-gate
       input measures about 1 kohm at 2 MHz in place, above the budget.
     - Block ``otra`` prints the input resistance; thd rows.
   * - DR-7
     - The a-b threshold offset scales G; 2 um2 devices give 1 dB of gain
       sigma.
     - breaks gain_mismatch
     - Pair devices are 18.7/5.5 um, 103 um2 each, and each gate line has
       40 pF of decoupling against about 24 pF of pair gates.
     - Block ``pair_mismatch`` gives sigma(G)/G; gain_mismatch row.
   * - DR-8
     - Seven OTRAs' supply errors add almost in phase at the output.
     - breaks psrr
     - Not closed, see FC-5.
     - Block ``otra`` prints the supply gain; psrr rows.
   * - DR-9
     - pfet_01v8 at a 0.5 V gate has no headroom.
     - breaks thd, gain
     - Every PMOS in the design is pfet_01v8_lvt.
     - Block benches print the least Vds - Vdsat at the THD peaks.
   * - DR-10
     - The function bench chose no code, and two 150 mV tones overdrive Y
       of c1.
     - breaks function
     - The function bench searches the code first, then drives it through
       1 kohm with 1 ns edges; the tones are 100 mV and 60 mV.
     - function rows at every corner.
   * - DR-11
     - A PMOS diffusion on vref forward-biases while vdd is low.
     - breaks the vref limit
     - The top tap is one segment below vref and the switch wells sit on
       vref. With vref applied first it peaks at 50 uA at tt (tune_gen
       block), over the 20 uA planned.
     - The start-up bench prints the peak vref current for both ramps.
   * - DR-12
     - Drift and code needs were quoted from guesses; the crossings land
       near the code ends.
     - report rows wrong
     - Drift is measured: 1.9 % at -40 C and -4.6 % at 85 C
       at tt. The trim search prints its code and flags a range end.
     - drift rows; ``make crossings`` runs the trim at the two code-end
       crossings.
   * - DR-13
     - The whole IP on a 1 ms ramp would take 25 minutes a run.
     - CI time
     - The 1 ms ramp runs on the bias block alone; the whole IP powers up on
       a 1 us ramp in the function and idd benches. The offset bench reads
       the operating point at code 18, so its 30 samples take seconds each.
     - startup row at both ramps.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Outcome
     - Test or run
   * - 1
     - A bias that never starts reaches its final value, leakage, at once,
       so the start-up row passes.
     - Guarded. The bias start-up pulls the cascode gate down until the core
       runs, with no capacitive injection, and the start-up bench fails a
       run whose final current is not within 5 % of the intended one found
       by a separate operating point, or whose intended current lies
       outside 2 to 40 uA.
     - startup row at both ramps. The whole IP on a 1 ms ramp is not run.
   * - 2
     - Summers with 50 degrees each can ring through their neighbours.
     - Partly held. Each loop is broken at the OTRA's whole output in the
       full circuit, so the return through neighbouring OTRAs counts, at the
       chosen code and both end codes. A mode of the whole filter through
       the gate lines, which no single output breaks, peaked near 170 MHz at
       code 18 until each line got 40 pF. Mismatch samples in which the
       sourcing helper conducted at rest oscillated near 155 MHz, until the
       helper took its drive from the current that the pull device gives
       up. The common-mode clamp loops are not broken yet.
     - Stability bench; the function bench fails if its two analysis
       windows disagree, the psrr bench if the output holds more than its
       ripple tone, and the thd bench, at each corner and in its 10
       mismatch samples, if the output holds more than 1 mV beside its tone
       and harmonics. The clamp loops are listed in signoff/pending.
   * - 3
     - Class-A common-gate inputs cannot carry the common current within
       the current budget.
     - Held. The first cut used 98 uA sinks and took 2.8 mA. The common-gate
       inputs now run at 41 uA with clamps for the common current beyond
       20 uA, and the filter takes 1.82 mA at tt.
     - supply_current row.
   * - 4
     - With the budgeted kappa, hot parts cannot be tuned to 4 MHz.
     - Held with the tracking gate line. The crossings trim to codes
       14 to 27 on the schematic, and 30 mismatch samples at slow_cold to
       codes 24 to 30 on the extracted core, inside the 0 to 31 range.
     - ``make crossings`` prints the code reached at every crossing.

Findings of the review of the first cut
---------------------------------------

The first cut was measured at tt and traced by device: a per-device noise
breakdown, per-block supply splits and ideal-part swaps. Its findings led
to a Vt-tracking gate line, a 5 kohm ladder and a new OTRA. The figures in
the fix column come from the schematic in the sign-off run and the block
run listed in the page Measurements.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - FC-1
     - The fixed Vb gives kappa of 5 to 7, so the pairs' common current sets
       the noise (909 uVrms) and the supply current (2.83 mA).
     - breaks noise, supply_current
     - gb now comes from an nfet_01v8_lvt replica at vcm + Vt + 0.21 V,
       and the string runs from vref down to gb. Supply current is
       1.82 mA. Noise is 365, 269 and 453 uVrms at
       tt, slow_cold and fast_hot, still over 300 uVrms (see FC-2).
     - noise and supply_current rows; ``tune_gen`` block prints
       Vb - vcm - Vt.
   * - FC-2
     - The class-A input stage gives about 10 pA/rtHz per OTRA.
     - breaks noise
     - Not closed. The OTRA keeps common-gate inputs, now at 41 uA in weak
       inversion with resistor returns. Its sensing devices give
       1.98 nV/rtHz each (3.5 nV/rtHz asked), but the PMOS mirror that
       forms the current difference still carries the input current and
       gives 3.7 pA/rtHz, against 2 pA/rtHz for copies, returns and
       class-AB devices together. Three class-AB input stages were built and
       fell short (failure notes "OTRA with a catch mirror rings above 50 MHz",
       "Floating-pair output stage leaves too little transresistance" and "Folded OTRA runs out of headroom at slow_cold").
     - noise rows; ``otra`` block prints the shares of the sensing devices,
       returns, class-AB clamps, copies and output stage at every corner.
   * - FC-3
     - The output stage cuts off at the THD peaks and the class-A inputs
       take the common current.
     - breaks thd, thd_mismatch
     - Not closed. The class-AB output stage with a sourcing helper no
       longer cuts off, but THD is -35.7, -24.0 and -33.8 dBc. With
       linear resistors in place of the pairs the OTRAs alone give
       -8.0 dBc at tt.
     - thd rows; ``linear_pairs`` block (OTRA distortion with the difference
       current only); ``pair_crossings`` block.
   * - FC-4
     - The dummy pairs add noise and conductance at every input.
     - noise
     - Dummies and balancing capacitors stay, because the common-gate input
       measures about 1 kohm at 2 MHz, over the 30 ohm that dropping a dummy
       needs and the 300 ohm budget.
     - ``inplace`` block (input impedance at 2 MHz of each input);
       ``dummies`` block (even-order term without each dummy).
   * - FC-5
     - The push device's gate follows the quiet output, so supply ripple
       appears as its Vsg.
     - breaks psrr
     - Not closed. psrr is 12.6 dB at tt. Each OTRA in place passes
       -24 to -53 dB of supply to the output against -45 dB. Cascode
       compensation on the NMOS cascode source met the supply budget but
       made the loops ring near 90 to 190 MHz (failure note "OTRA supply rejection through the Miller capacitor").
     - psrr rows; ``inplace`` block prints each OTRA's supply gain.
   * - FC-6
     - Cp carries most of each integrator's time constant.
     - erodes corner, attenuation, the model
     - Not closed. Cp in place is 1.10, 1.57 and 1.51 pF in the c1, l2 and
       c3 integrators at tt, over the 15 % of tau G that the plan allows.
       The trim takes up the corner, and the stopband is the row that
       suffers (attenuation at slow_cold).
     - ``inplace`` block prints Cp of every OTRA at every corner.
   * - FC-7
     - The class-A sinks' mismatch sets a 99 mV offset and the mismatch rows.
     - breaks gain_mismatch, thd_mismatch
     - Input offset is 0.73 to 1.01 mV sigma per OTRA at tt (1 mV asked).
       gain_mismatch is still -0.75 to 0.85 dB over 10 samples.
     - mismatch rows; ``offset`` block over 30 fixed-seed samples.
   * - FC-8
     - Mirror boosters leave the mirror in triode at fast_hot.
     - breaks gain, function at fast_hot
     - The boosters are gone and the gain row is met at every corner. At the
       THD peaks the common-mode clamps' drive devices (up to 0.09 V)
       and, at slow_cold, the mirror (up to 0.09 V) still leave
       saturation, against the 50 mV margin asked.
     - ``saturation`` block prints the least margin by device.
   * - FC-9
     - The regulated-cascode boosters had no stability check.
     - the specification asks for every loop
     - The boosters are gone. The stability bench names the seven OTRA
       outputs, the output buffer and the gb buffer at codes 0, chosen and
       31, with every unity crossing. The common-mode clamp loops inside each
       OTRA are not broken yet.
     - Stability bench. The clamp loops are listed in signoff/pending.
   * - FC-10
     - The measurement code had no known-answer tests.
     - a wrong figure would pass
     - Tests for the function margin, PSRR referral, probe sign, settling,
       every crossing, the trim code and stale raw files.
     - pytest
   * - FC-11
     - The planted fault aimed at the slowest bench.
     - CI time
     - The circuit fault fails the ac bench's corner row. Planted faults
       stay at the specification's count: this circuit fault, one that
       moves a figure of the model (with the model) and one in the layout.
       The other planned faults are dropped, a line each below.
     - The fault's row.
   * - FC-12
     - CI could not install its tools and the documents were stale.
     - CI fails unclearly
     - .ci/run installs make, Python and pip with apt and fails with its own
       message on a missing ngspice 45, signoff or kit. The documents quote
       the runs named in them.
     - .ci/run on a clean clone.
   * - FC-13
     - vcm took 5 uA through the dummy pairs and vref peaked at 52 uA.
     - port limits
     - With the core extracted, vref takes 6.0 uA steady and peaks at
       27.7 uA on the 1 us ramp at tt, over the 20 uA planned. vcm takes
       10.3 uA at tt, mostly the OTRAs' replica and cascode bias that return
       through it.
     - ``idd`` bench prints both, ``startup`` bench the vref peak.

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - RV-1
     - A flipped-voltage-follower input puts its sensing current through
       the shunt and its copy.
     - breaks noise
     - The sensing current returns through its own resistor, uncopied. The
       clamps, the class-AB devices of this OTRA, idle off and give
       0.32 pA/rtHz. The mirror still carries the sensing current
       (FC-2).
     - ``otra`` block prints the shares by role at every corner.
   * - RV-2
     - Noise was budgeted at tt only.
     - breaks noise at slow_cold and fast_hot
     - Noise is measured at every corner with its breakdown by block and
       OTRA device in the page Measurements.
     - noise rows.
   * - RV-3
     - A class-AB input cannot hold 50 ohm at 2 MHz and stay stable.
     - breaks thd or otra_stability
     - The dummies stay (FC-4). The common-gate input has no local loop at
       its input, so there is no loop margin to sweep over the input
       current; the clamp loops are not swept yet.
     - Listed in signoff/pending.
   * - RV-4
     - A string hung from a current source leaves saturation at slow_cold.
     - erodes corner and psrr
     - The string runs from vref down to gb, with the top tap one segment
       below vref. Its steps grow from 4.35 to 5.41 % of ga - gb, so that
       the corner steps by about 4 % (section Faults found later).
     - ``tune_gen`` block prints the dV(k) ratios and the vref current.

Faults found later
------------------

.. list-table::
   :header-rows: 1
   :widths: 36 34 30

   * - Failing case
     - Fix
     - Test or run
   * - Trim missed slow_cold mismatch samples: 3.1 to 3.3 % steps, and a
       replica offset multiplied 3.4 times into Vb.
     - Taps spaced for 4 % corner steps, larger error amplifier, Vb 13 mV
       lower.
     - Row corner_mismatch_slow_cold; ac bench prints step_pct.

Planned faults dropped
----------------------

The specification plants two faults in circuits and one in the layout.

* The first circuit fault wires the tuning code to tune_gen in reverse bit
  order at the top level (tests/faults/top_code_bits_reversed.patch). The
  trim search then settles on a code away from 4 MHz, and the corner row of
  the ac bench fails (4.24 MHz at tt in a development run). It replaces
  the swapped gates of one l2 pair: since the core is simulated from its
  extracted layout, a patch to a wave section's schematic no longer reaches
  any simulation. Swapping the two gate lines at the top level was tried
  first, but the filter then has no -3 dB corner to measure, and a bench
  that cannot measure is no catch.
* The second circuit fault draws the output device of the OTRA's PMOS
  mirror 60.9 um wide in the OTRA's schematic, 1 % wider than intended
  (tests/faults/otra_mirror_output_one_percent_wide.patch). The model's
  OTRA blocks are simulated from that schematic, so the p/n path match that
  the model fits moves further from one and the model's passband gain
  leaves +-0.5 dB; the project's row model_gain on the model bench fails
  (0.69 dB at tt in a development run). The drawn core keeps its own
  width, so the transistors' rows do not see it.
* The layout fault wires the b device of the pair that feeds a2 into the
  l2 b2 summer to the summer's p input
  (tests/faults/l2_pair_device_on_wrong_input.patch). It fails the
  core_corner row of signoff/wave_core.toml, 1.32 MHz at fast_hot against
  at least 2.8 MHz.

These planned faults are not planted:

* Pair bodies tied to vss (thd at slow_cold): the thd row is not met, so
  the fault could not be told from the design.
* The tune_gen replica's source on vss instead of vcm (noise or thd): the
  same, for the noise and thd rows.
* The l2 x balancing capacitor dropped (thd at slow_cold): the thd row is
  not met.
* The pair area halved (the model's gain spread): one model fault is
  planted, and the mirror width moves a figure that the model prints.
* The output stage loaded by an uncascoded supply mirror (psrr): the psrr
  row is not met.
* The Miller capacitor back on the gain node (psrr): the same.
* The mirror output cascode missing (gain) and the c3 integrator without
  its own compensation (otra_stability): both were caught by their rows in
  a schematic run, and were taken out again to keep the specification's
  count and CI time.
