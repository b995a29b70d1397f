Design review
=============

The plan of shelf-ladder went through a design review before any circuit
design, and its findings were taken into the plan. Each row names the test or run
that now covers it. Figures quoted here come from the schematic at tt
unless another corner is named, and the runs that made them are listed in
the page First-cut measurements.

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
     - Vb is 1.27 V, from the fixed tap of the string, so Vdsat at slow_cold
       clears the swing. The pair alone gives -41.5 dBc (tt), -43.1 dBc
       (slow_cold and the ss, -40 C, cap-low crossing) and -39.4 dBc (fast_hot)
       at the default code.
     - Pair bench (``make blocks``, block ``pair``); thd rows at every corner.
       The planted fault of pair bodies at vss is not built yet.
   * - DR-2
     - Noise budgeted at tt, not fast_hot, and a class-AB common-gate input
       gives about 4 pA/rtHz, not 2.
     - breaks noise
     - Not fixed in the first cut. The class-A input stage measures
       10.4 pA/rtHz and the filter 947 uVrms at tt; the lever is the input
       stage current and kappa.
     - noise rows at every corner; block ``otra`` prints the OTRA's current
       noise. The planted fault of a Vb tap one step up is not built yet.
   * - DR-3
     - Integrator loops level off at C/Cp and cross at 0.5 to 1.4 GHz with
       20 to 50 degrees; Cp moves the corner.
     - breaks otra_stability
     - Confirmed: with the summers' 0.2 pF Miller capacitor the three
       integrators had 24 to 39 degrees. Integrators now pass a larger Miller
       capacitor to the OTRA (sides 13, 18 and 16 um), and their own
       capacitors are tau G less that part, 0.7, 2.1 and 0.7 pF.
     - Stability bench breaks all seven OTRA outputs and the buffer in place,
       at the chosen code and both end codes. The planted fault of the
       summer's Miller capacitor is not built yet.
   * - DR-4
     - An uncascoded gain node gives a loaded Rm0 of 65 to 200 kohm.
     - breaks gain
     - Regulated cascodes on both paths into the gain node. Loaded Rm0 is
       6.9 Mohm in place.
     - Block ``otra`` prints Rm0; gain rows. The planted fault of a removed
       cascode is not built yet.
   * - DR-5
     - The pairs' common current passes through the OTRA's current
       difference, so a p/n path error costs kappa times itself.
     - breaks gain_mismatch
     - Both input drains are held by matched boosters and both mirror
       halves at equal Vds. Systematic match is -0.02 % at 100 kHz, with
       -1.8 degrees at 12 MHz against the 1 degree budget.
     - Block ``otra`` prints the match at 100 kHz and 12 MHz; gain_mismatch.
   * - DR-6
     - Unbalanced inputs turn the common even-order current into an output
       error; input resistance budget 500 ohm.
     - breaks thd
     - Dummy pairs and balancing capacitors built as planned. The common-gate
       input measures 638 ohm at 2 MHz, above the budget.
     - Block ``otra`` prints the input resistance; thd rows.
   * - DR-7
     - The a-b threshold offset scales G; 2 um2 devices give 1 dB of gain
       sigma.
     - breaks gain_mismatch
     - Pair devices are 20/6 um, 120 um2 each.
     - Block ``pair_mismatch`` gives sigma(G)/G; gain_mismatch row.
   * - DR-8
     - Seven OTRAs' supply errors add almost in phase at the output.
     - breaks psrr
     - Not fixed in the first cut: each OTRA passes -5.2 dB open loop at
       1 MHz against the -14 dB budget, and the filter rejects 14 dB.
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
       vref, so vref applied first draws 16 uA rather than 0.86 mA.
     - The start-up bench prints the peak vref current for both ramps.
   * - DR-12
     - Drift and code needs were quoted from guesses; the crossings land
       near the code ends.
     - report rows wrong
     - Drift is measured: +52 % at -40 C and -28 % at 85 C at tt. The trim
       search prints its code and flags a range end.
     - drift rows; ``make crossings`` runs the trim at the two code-end
       crossings.
   * - DR-13
     - The whole IP on a 1 ms ramp would take 25 minutes a run.
     - CI time
     - The 1 ms ramp runs on the bias block alone; the whole IP powers up on
       a 1 us ramp in the function, idd and offset benches.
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
     - Guarded. Each loop is broken at the OTRA's whole output in the full
       circuit, so the return through neighbouring OTRAs counts, at the
       chosen code and both end codes.
     - Stability bench; the function bench fails if its two analysis
       windows disagree, which a sustained oscillation would cause.
   * - 3
     - Class-A common-gate inputs cannot carry the common current within
       the current budget.
     - Held. The first cut uses 98 uA sinks and takes 2.8 mA at tt.
     - supply_current row, listed in signoff/pending.
   * - 4
     - With the budgeted kappa, hot parts cannot be tuned to 4 MHz.
     - Did not hold for this design. Its default code 18 puts dV at 0.133 V
       rather than 0.16 V, and the slowest crossing, ss at 85 C with res and
       cap high, trims to 4.0 MHz at code 29; ff at 85 C and 1.62 V takes
       code 28. Two codes of range are left.
     - ``make crossings`` prints the code reached at every crossing.
