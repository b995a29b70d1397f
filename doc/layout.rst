Layout
======

The three wave sections, with their seven OTRAs, 26 MOS-C pairs and every
capacitor, are drawn as one cell, wave_core, by layout/wave_core.tcl.
Magic runs the script in batch (``make layout``) and writes
build/layout/wave_core.gds. Every device comes from the kit's Magic
generators (the ``sky130::*_draw`` procedures); the script places them and
draws straight wires between fixed coordinates. The GDS, the extraction and
the pictures' source files are built, never committed.

.. image:: wave_core_layout.png

The picture is made by ``make plots`` (layout/plot_layout.py) and shows
wells, diffusion, poly, the four metals and the MIM layer.

Floorplan
---------

Each OTRA has a row of its own, c1_y at the bottom and c3_b1 at the top,
and each section is enclosed in a substrate tap ring tied to vss. From
left to right a row holds:

* the OTRA's bias decoupling, the two clamp gate resistors and its bias
  devices;
* the common-mode detector, the clamps and the common-gate inputs, p side
  on the left;
* the two input return resistors;
* the integrating and balancing capacitors (integrators only);
* the OTRA's MOS-C pairs in a deep n-well;
* the cascodes, the PMOS mirror and its cascodes, the Miller capacitor and
  its zero resistor, and the class-AB output stage.

Every item hangs from the row's ceiling. Each terminal goes straight up on
metal2 (metal4 for a MIM plate) to a metal3 track in the channel above the
row, one track for each net of the row. A net that leaves its row, and
every port, continues on a metal4 trunk at the right of the core, where
the ports are labelled in the schematic's order.

.. list-table::
   :header-rows: 1

   * - Ports
     - Trunks, from the left
   * - vin, y3, ga, gb, vcm
     - 1 to 5
   * - ib0 to ib6
     - 6 to 12
   * - vdd, vss
     - 13 and 14

Matching
--------

* Each pair is one diffusion of six 9.35/5.5 um fingers: dummy, a, b, b, a,
  dummy. The a and b devices share their source stripes, so the pair is
  common-centroid along the diffusion. The dummies sit on the p stripe
  with their gates on the body line, and mosc_pair lists them, so that LVS
  and the schematic agree.
* All pairs of one OTRA share a deep n-well. Its ring and the p-well inside
  are both tied to vcm, so that no supply ripple reaches the pairs' bodies
  through the well capacitance.
* Each OTRA's sensing devices (the common-gate inputs), its cascodes, its
  mirror, its mirror cascodes and its two clamp pairs are drawn as halves
  in the order a, b, b, a. The p side of each group is on the left, so the
  two sides are mirror images about the group's centre.
* Each integrator's integrating and balancing capacitors are 2 x 4 units
  (10 um square in c1 and c3, 14 um square in l2) in the order A B B A over
  B A A B, inside a ring of 16 dummy units. Each dummy's plates are
  shorted and the ring is tied to vss.

The p and n inputs of each OTRA run on the same layers. Their wiring
capacitance differs by 7 % in the summers and by 11 % to 13 % in the
integrators, where the integrating capacitor's bottom plate is on n.

Checks
------

``signoff run signoff/wave_core.toml`` checks the drawn core. It runs
Magic's full rules and the kit's KLayout deck, matches the layout against
the schematic with netgen, extracts it with capacitance only and runs the
core's own bench, benches/wave_core.sp. That bench drives the core alone
through its neighbours' impedances: vin through 50 ohm, vcm through
100 ohm, each bias input from 10 uA with 9.6 Mohm and 35 fF, and the gate
lines from fixed voltages near the tt trim (ga 1.3548 V, gb 1.1563 V)
through 41 kohm and 40 pF. y3 carries the output buffer's 230 fF and 20 fF of
wire. The gate lines stay at those voltages at every corner, so the row
shows the core's own spread.

In the run of that command for this revision the core had no violation in
either deck, and LVS matched 530 devices (parallel fingers merged, shorted
dummy capacitors dropped) and the 14 ports. The cell is 876 by 537 um
(0.470 mm2). The core_corner row, -3 dB corner of v(y3) against v(vin),
read as follows.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - slow_cold
     - fast_hot
   * - schematic (``signoff sim signoff/wave_core.toml wave_core_ac --schematic``)
     - 3.91 MHz
     - 5.38 MHz
     - 3.06 MHz
   * - extracted (``signoff run signoff/wave_core.toml``)
     - 3.67 MHz
     - 5.09 MHz
     - 2.89 MHz

The row's window, 2.8 to 5.9 MHz, was set about 10 % outside the
schematic's spread. The extracted core sits 5 % to 6 % below the schematic at
every corner, and 3 % above the window's floor at fast_hot. The planted
layout fault takes it to 1.32 MHz at fast_hot.

Wiring
------

The extraction adds 20.3 pF of wiring capacitance to the core. The
table gives it on the nodes that set the OTRAs' speed, from the same run,
against the wire loads that the schematic used to estimate.

.. list-table::
   :header-rows: 1

   * - OTRA
     - p input
     - n input
     - output
     - gain node
     - mirror node
   * - c1_y
     - 225
     - 254
     - 357
     - 157
     - 141
   * - c1_b2
     - 145
     - 155
     - 363
     - 177
     - 141
   * - l2_x
     - 271
     - 304
     - 481
     - 173
     - 141
   * - l2_b1
     - 145
     - 155
     - 354
     - 177
     - 141
   * - l2_b2
     - 143
     - 157
     - 335
     - 177
     - 141
   * - c3_y
     - 192
     - 217
     - 312
     - 165
     - 140
   * - c3_b1
     - 145
     - 155
     - 341
     - 177
     - 141
   * - schematic estimate
     - 10
     - 10
     - 20
     - 5
     - 10

Capacitances are in fF. The outputs carry the most because each output
reaches the pairs of two or three rows and a trunk. On the first
extracted core the summers fell under 50 degrees at fast_hot and code 31,
so their Miller capacitor grew from 20 to 21 um (see the note on the
summers' phase margin under doc/failures).

Schematic against extracted core
--------------------------------

The table sets each row of the filter on the schematic of the revision
that drew the core against the same row with the core extracted, before
the string's taps were spaced for steps of the corner (page Measurements,
section Trim range). Both come from
``signoff run signoff/shelf_ladder.toml``: the extracted column from the
project as it then was, the schematic column from a copy of it with the core's
layout key taken out, so that signoff simulates cells/wave_core.spice and
the cells under it. bias, tune_gen and out_buffer are schematics in both.
Each bench searches its own code, so a row moves with the code it chose as
well as with the wiring. The offset row of the extracted run has no value.
In a first run, sample 19 of its 30 did not finish within the bench's 10
minutes, while a second sign-off run shared the machine. In the CI run, with
30 minutes, it finished, but its output still moved from -17.58 to
-17.82 mV between the windows at 30 and 38 us, so the bench refused to
read it. Every other row of the CI run equals the extracted column. The offset bench has since been
changed to read the operating point at code 18 in each sample; on the
extracted core the row then reads 20.7 mV sigma over 30 samples (the
datasheet's sign-off run).

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Schematic
     - Extracted core
     - Difference
   * - function margin (dB)
     - tt
     - -0.55
     - -0.84
     - -0.29
   * - function margin (dB)
     - slow_cold
     - -0.43
     - 0.10
     - +0.53
   * - function margin (dB)
     - fast_hot
     - -0.42
     - -0.15
     - +0.27
   * - -3 dB corner, trimmed (MHz)
     - tt
     - 3.99
     - 4.00
     - +0.02
   * - -3 dB corner, trimmed (MHz)
     - slow_cold
     - 4.03
     - 3.99
     - -0.03
   * - -3 dB corner, trimmed (MHz)
     - fast_hot
     - 4.06
     - 3.96
     - -0.10
   * - -3 dB corner at code 18 (MHz)
     - tt
     - 3.87
     - 3.63
     - -0.24
   * - -3 dB corner at code 18 (MHz)
     - slow_cold
     - 3.10
     - 2.90
     - -0.20
   * - -3 dB corner at code 18 (MHz)
     - fast_hot
     - 4.48
     - 4.22
     - -0.26
   * - passband gain (dB)
     - tt
     - 0.26
     - 0.24
     - -0.02
   * - passband gain (dB)
     - slow_cold
     - 0.02
     - 0.02
     - 0.00
   * - passband gain (dB)
     - fast_hot
     - 0.07
     - 0.06
     - -0.02
   * - attenuation at 12 MHz (dB)
     - tt
     - 24.4
     - 23.8
     - -0.6
   * - attenuation at 12 MHz (dB)
     - slow_cold
     - 23.0
     - 22.6
     - -0.4
   * - attenuation at 12 MHz (dB)
     - fast_hot
     - 24.1
     - 24.3
     - +0.2
   * - THD (dBc)
     - tt
     - -35.2
     - -32.2
     - +2.9
   * - THD (dBc)
     - slow_cold
     - -23.7
     - -22.6
     - +1.1
   * - THD (dBc)
     - fast_hot
     - -35.1
     - -33.0
     - +2.1
   * - PSRR (dB)
     - tt
     - 12.4
     - 12.5
     - +0.1
   * - PSRR (dB)
     - slow_cold
     - 12.3
     - 12.3
     - +0.0
   * - PSRR (dB)
     - fast_hot
     - 12.6
     - 12.4
     - -0.2
   * - output noise (uVrms)
     - tt
     - 352
     - 336
     - -16
   * - output noise (uVrms)
     - slow_cold
     - 261
     - 250
     - -11
   * - output noise (uVrms)
     - fast_hot
     - 438
     - 425
     - -13
   * - supply current (mA)
     - tt
     - 1.82
     - 1.81
     - -0.01
   * - least OTRA margin (deg)
     - tt
     - 70.6
     - 63.4
     - -7.2
   * - least OTRA margin (deg)
     - slow_cold
     - 81.6
     - 75.1
     - -6.5
   * - least OTRA margin (deg)
     - fast_hot
     - 59.0
     - 52.6
     - -6.5
   * - buffer margin (deg)
     - tt
     - 73.7
     - 73.8
     - +0.1
   * - buffer margin (deg)
     - slow_cold
     - 80.2
     - 80.1
     - -0.1
   * - buffer margin (deg)
     - fast_hot
     - 67.4
     - 67.7
     - +0.3
   * - start-up (us)
     - tt
     - 1.77
     - 1.77
     - 0.00
   * - start-up (us)
     - slow_cold
     - 2.42
     - 2.42
     - 0.00
   * - start-up (us)
     - fast_hot
     - 0.96
     - 0.96
     - 0.00
   * - passband gain, 10 samples (dB)
     - tt
     - -0.47 to 0.77
     - -0.70 to 0.88
     - 
   * - THD, 10 samples (dBc)
     - tt
     - -40.9 to -28.4
     - -39.0 to -28.8
     - 
