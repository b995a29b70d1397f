OTRA mirror in triode at fast_hot
=================================

At fast_hot the passband gain is -1.4 dB and the function margin -1.1 dB,
while tt and slow_cold stay within 0.5 dB. The OTRA in place gives a loaded
transresistance of 0.47 Mohm there against 6.9 Mohm at tt, and its p path
loses 0.56 % against the n path.

The single-transistor boosters of the p-path mirror hold the mirror's
drains at their own Vsg. That voltage follows the lvt PMOS threshold, which
falls to about 0.27 V at fast_hot, so the mirror sits at 0.12 V across with
a Vdsat of 0.22 V. The mirror's Vdsat does not follow the threshold.

This is open. The fix is a booster reference that follows the mirror's
Vdsat rather than the threshold, or a level shift in the booster's source,
with the headroom split checked at all three corners and the crossings.

The boosters went with the revised OTRA, whose mirror uses a plain cascode
biased from a PMOS diode that follows the mirror's Vdsat, and the gain row
is met at every corner.
