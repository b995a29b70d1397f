Core layout: Miller zero resistor shorted by its own wire
=========================================================

LVS of the first clean draw found no net miller_r in any OTRA: both ends
of the zero resistor were on the output net.

A resistor of one segment had its two ends at the same x, one at the
bottom and one at the top. Every terminal leaves straight up on metal2 to
its track, so the wire from the bottom end ran through the via of the top
end and joined them. Resistors of an even number of segments end at the
bottom, far apart, and were not affected.

The top end of a one-segment resistor now steps 1 um aside on metal1 before
it goes up. LVS then matched every net of the core.
