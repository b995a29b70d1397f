Core layout: well and metal2 spacing on the first draw
======================================================

The first draw of the core had 812 violations in Magic's full rules, of
two kinds.

* N-well spacing under 1.27 um, at 224 places. Devices were placed 1.5 um
  apart measured between their tap rings, but a PMOS device's n-well
  reaches about 0.2 um past its ring. Devices are now spaced by the
  generated cell's whole bounding box.
* Metal2 spacing under 0.14 um, at 1680 places. The gate's wire left the
  device between the first two diffusion stripes, only (L + 0.29)/2 from
  each stripe's wire, 0.27 um for L = 0.25 um. The gate contacts are now
  joined by a metal1 bar that runs past the last stripe, and the gate's
  wire leaves 0.5 um beyond it.

The next draw was clean in Magic and in the kit's KLayout deck.
