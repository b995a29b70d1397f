Bias current follows the supply
===============================

The first core moved its output current by 15 to 18 % per volt of supply at
tt, far more than the channel-length modulation of its devices suggested.

The drain of the degenerated NMOS follows vdd through the PMOS diode, while
the drain of the NMOS diode stays fixed. The drain voltage difference changes
the current ratio of the pair, and the positive feedback of the core loop
amplifies the change.

NMOS cascodes now hold both pair drains near 0.2 V. Their gate comes from a
48 kOhm resistor above the NMOS diode, so no extra branch current is needed.
The supply gain at 1 kHz fell to 0.48 uA/V, about 5 % per volt.
