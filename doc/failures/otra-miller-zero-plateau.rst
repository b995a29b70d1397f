OTRA loops rising through unity near 150 MHz
============================================

With a 3.8 kohm Miller zero resistor in the summers, the stability bench
at tt found a second group of unity crossings at 126 to 155 MHz: at code 0
on the four summers, down to -26 degrees, and at code 31 on the c3
integrator. The loops dip to about 0.2 near 50 MHz and then rise again.

Three changes were tried, each with one stability run at tt (schematic):

* Removing the sourcing helper and its 0.2 pF gate capacitor left the
  crossings in place, so they do not come from the helper
  (see "OTRA sourcing helper rings with the gate lines").
* Eight more 5 pF cap_mim_m3_1 decoupling capacitors on each gate line
  left them in place too, so the gate lines do not carry them either.
* Lowering the zero resistor removed them. Above the zero the Miller
  branch looks like the resistor alone, so the OTRA's transresistance
  flattens near that value instead of falling, and the loop's feedback
  conductance (about 450 ohm of pairs) then holds the loop gain near one up
  to the output stage's poles. At 1.0 kohm the high-frequency peak of the
  summers' loop gain falls from 1.22 to 0.27.

The lower resistor gives up phase lead at the main crossing, and the
summers fell to 46 degrees at fast_hot code 31 with the 20 um Miller
capacitor. A 23 um capacitor with 1.47 kohm gave 61 degrees there but left
23.3 dB of attenuation at 12 MHz at tt, where 24 dB is asked. The summers
now use a 21 um capacitor with 2.4 kohm (58 degrees at fast_hot code 31 in
a development run of the summer loops, 24.6 dB at tt). The c3 integrator's
zero went from 1.47 to 1.0 kohm for the same reason, and its loop peak near
130 MHz stays below 0.9.

The pairs went from 27.2/8 um to 18.7/5.5 um at the same W/L, which takes a
third of their gate capacitance off every OTRA input and output. That gave
about 1 dB of stopband and moved the summers' main crossings from 46 to
52 degrees at tt code 31 in a development run. Each device keeps 103 um2,
above the 100 um2 that the gain_mismatch row needs.

Attenuation at slow_cold stays at about 23 dB with this compensation.
Since the sourcing helper stopped idling in conduction the summers use a
20 um capacitor with the same 2.4 kohm, 55.5 degrees at fast_hot in the
sign-off run (see "Stopband attenuation set by the OTRA's speed").
