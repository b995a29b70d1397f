Folded OTRA runs out of headroom at slow_cold
=============================================

A folded variant took the sensing drains into PMOS common-gate devices,
folded into an NMOS mirror whose output is the gain node at the pull gate's
level, with the Miller capacitor from the output to that node and a
floating pair for the push device. Its loops crossed unity once each, with
62 to 108 degrees at tt.

The gain node's impedance stayed near 0.1 to 0.2 Mohm, since the folding
devices sat within 0.2 V of their sources, and the filter read -5.8 dB.
At slow_cold (1.62 V, -40 C) the stack of a degenerated top source, the
folding device and the sensing drain does not fit: the top source's Vsg
alone is near 0.7 V, the sensing drains fell to 0.55 V and the folding
current stopped. A top source free of degeneration would fit, and its noise
would break the noise row. These are development runs with ideal gate
lines and bias.
