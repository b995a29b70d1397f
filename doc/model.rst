Error and noise model
=====================

shelf_ladder/model.py is the filter as equations: the nodal equations of
the three wave sections, with each OTRA as the three-port that its block
simulation measures and each MOS-C pair as its conductance against gate
voltage. shelf_ladder/model_bench.py runs the block simulations at one
corner, fits the model and holds it against the transistors; it is the
sign-off bench ``model``. Every figure on this page names the run that made
it and whether it comes from the model or the transistors.

Equations
---------

With i_p, i_n and i_o the currents into an OTRA's inputs and output, each
OTRA obeys

.. code-block:: text

   v_o = Z(s) (i_p - M(s) i_n) + Zoo(s) i_o + H_o(s) v_cm
   v_p = Zpp(s) i_p + Zpn(s) i_n + Zpo(s) i_o + H_p(s) v_cm + e_p
   v_n = Znp(s) i_p + Znn(s) i_n + Zno(s) i_o + H_n(s) v_cm + e_n

and every input and output node gathers the currents of its pair devices
and capacitors. A pair at the gate lines ga and gb carries its difference
conductance G = Ga - Gb between the OTRA inputs and kappa G = Ga + Gb as
common current into both, with its a device from the signal node s to p
and its b device from s to n. vcm is a node of its own, fed through the
benches' 100 ohm; the pairs' bodies, the dummy pairs, the balancing
capacitors and the wiring to the drawn core's vcm net load it.

With Z infinite, M = 1 and the input and output impedances zero, the
equations reduce to the sections' wave equations, tau = C / G:

.. code-block:: text

   c1:  y1 = (vin + b12) / (1 + s tau1)    b21 = y1 - b12
   l2:  x2 = (b21 - b13) / (1 + s tau2)    b12 = b21 - x2    b22 = b13 + x2
   c3:  y3 = b22 / (1 + s tau3)            b13 = y3 - b22

which is the third-order Butterworth response with tau1 = tau3 = 1 / (2 w0)
and tau2 = 1 / w0 (the known-answer tests in tests/test_model.py check 0,
-3.010, -18.13 and -28.63 dB at 0.01, 1, 2 and 3 w0).

Each OTRA's measured three-port is also fitted to equations, which the
error budget and the tables quote:

.. code-block:: text

   Z(s)   = Rm0 / ((1 + s Rm0 Cp) (1 + s / wp))
   M(s)   = (1 + e) (1 + s tau_m)
   Zin(s) = Rin + s Lin                      (Zpp = Znn, no cross term)
   Zoo(s) = Rout_hf + (Rout - Rout_hf) / (1 + s Rm0 Cp)

The model computes with the measured three-ports. The fitted equations
alone give a corner 2.4 to 3.2 % low (the bench's equations_corner_error_pct);
most of that is the cross terms Zpn and Znp and the shape of Zin, which
the equations leave out.

Noise: each pair device is a triode channel at Vds = 0, 4 k T Ga or 4 k T
Gb into its input node; each OTRA input has a current density i_n into its
node and a voltage density e_n in its port equation; the vcm feed has 4 k T
/ 100 ohm; the buffer adds its own output noise. All are uncorrelated. The
pairs' flicker noise is left out (no DC current flows in them), as are the
bias block's and tune_gen's noise. The bench's load returns its current to
vcm, and the OTRAs' own vcm pins draw current from it; the model leaves both
out.

Distortion: each pair device's current against its signal voltage is a
polynomial of degree 7, fitted to a sweep of +-0.3 V. At the fundamental
the linear network gives every signal node's amplitude and phase; each
device's harmonic currents then enter its input node, and the linear
network at 2f to 5f carries them to the output (one pass, valid while the
residue is small). The OTRAs' own distortion is left out, so the model's
THD is the pairs' share alone.

Block simulations
-----------------

The bench ``model`` runs, at the corner that signoff gives and at the code
that its own trim search chooses on the whole filter:

* benches/model/gates.sp: bias and tune_gen at the code, for ga and gb;
* benches/model/pair.sp: one pair at those lines. A nested DC sweep of the
  a line (20 to 520 mV above gb) and of the signal (+-5 mV) gives G and
  kappa against the a line, which the model reads at ga; a sweep of +-0.3
  V gives each device's curve; three ac runs give the capacitance at s, p
  and n and the share of each that returns through the body;
* a deck written by the bench with one MIM capacitor of each size that the
  core uses, for their values at the corner;
* benches/model/otra.sp for each of the seven OTRAs: a copy of the otra
  cell with its own Miller parameters and, for the drawn core, the wiring
  capacitance of its inner nets from the extraction; its inputs loaded by
  their pairs' conductance in place and its output by its pairs and every
  capacitance on it. Current injected at p, at n and at the output gives
  the three-port; an ac source on vcm gives H; two noise runs with the input
  loads in place and halved split the input-referred noise into i_n and e_n;
* benches/model/buffer.sp: the output buffer's response and noise into the
  bench's 2 pF and 10 kohm.

The capacitors of the network come from the netlist that signoff hands
the bench: with the drawn core, every MIM unit and wiring capacitor of the
extraction (shelf_ladder/topology.py reads the extracted nets by their
labels), and from the sections' schematics otherwise. Then the bench runs
the whole filter at the same code (benches/ac.sp) and prints
corner_error_pct, the model's corner against the transistors', which the
locked row model_agreement holds to 3 % at every corner. It also prints
the model's gain, attenuation, noise with its shares and THD, the fitted
parameters, and writes model.json, which ``make datasheet`` reads for the
error budget and the curves.

Agreement
---------

The datasheet's tables (page Datasheet, section Model against transistors)
set the model beside the transistors at each corner, from the sign-off run
that the datasheet names. In that run the model's corner lies within 1.44 %
of the transistors' at tt, 0.38 % at slow_cold and 0.22 % at fast_hot, on
the extracted core. On the schematic the same bench gave 0.39 % at tt and
0.16 % at slow_cold (development runs at codes 19 and 29). The model's gain
lies 0.05 to 0.21 dB below the transistors', its attenuation within 0.08 dB
at tt and slow_cold and 0.67 dB low at fast_hot, and its noise 2.8 to 3.2 %
above the noise row's.

How the model got there is told in the design-failure notes "Model: OTRAs
as two-ports with a real path ratio" and "Model: vcm held at AC ground"
(doc/failures/).

The model's account of the limits
---------------------------------

* Corner and gain: the pairs' common current, about three times the
  difference current, enters both inputs of every OTRA. The n path's match
  e (-0.15 to -0.47 %) and its lead tau_m (about 2 ns, near 3 degrees at
  4 MHz) act on that common current. At tt M(s) lowers the corner by 19 %
  and the input impedance by 35 %, which the integrating capacitors' sizing
  and the trim take up, and M(s) adds 0.57 dB to the passband gain while
  the input impedance takes 0.36 dB away (error budget, model). The input
  impedance also makes the corner follow a tap's height only in part,
  which the string's spacing takes up (page Measurements, section Trim
  range).
* THD: the pairs' curvature through ideal OTRAs gives -54 dBc at 150 mV
  (model, tt), and their odd-order part through the real OTRAs -39 dBc.
  The model's THD of -30 dBc at tt is the pairs' even-order common current
  that the real OTRAs pass through M(s) and their input impedance. The
  transistors' THD row is -33.1, -23.1 and -32.2 dBc; at slow_cold the 10
  dB beyond the model is the OTRAs' own distortion, where the mirror leaves
  saturation at the peaks (page Measurements).
* Noise: the OTRAs' input voltage and current noise give 236 and 193
  uVrms at tt against the pairs' 167 (model): the OTRA sources, not the
  pairs, hold the row above 300 uVrms.

The planted fault
-----------------

tests/faults/otra_mirror_output_one_percent_wide.patch draws the mirror's
output device 60.9 um wide in the OTRA's schematic, 1 % wider than the
60.3 um intended. The model's OTRA blocks are simulated from that schematic;
the drawn core keeps its own width. In a development run the fitted p/n
match moved from -0.46 to -1.25 % at tt and the model's gain from 0.17 to
0.69 dB, so the project's row model_gain (the model's passband gain held
to the specification's +-0.5 dB) fails. The transistors' rows do not see
the slip; LVS of signoff/wave_core.toml would also flag it.
