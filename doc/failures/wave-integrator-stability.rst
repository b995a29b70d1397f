Integrator loops with 24 to 39 degrees of margin
================================================

With the 0.2 pF Miller capacitor that suits the summers, the integrator
OTRAs of c1, l2 and c3 had 39, 28 and 24 degrees of phase margin, crossing
unity near 200 MHz.

The integrating capacitor feeds the output straight back into the input,
so the loop gain levels off at about the ratio of that capacitor to the
OTRA's own transresistance capacitance instead of falling.

The integrators now pass a larger Miller capacitor to the OTRA, sides of
13, 18 and 16 um, and their external capacitors are cut to 0.7, 2.1 and
0.7 pF so that the sum still sets tau. Every loop has 57 degrees or more at
tt. A series resistor with the integrating capacitor was tried and made the
margins worse.

With the revised OTRA the integrators' sides are 15, 20 and 18 um with
their own zero resistors, and their capacitors 0.8, 1.57 and 0.8 pF.
