Output buffer noise from the NMOS mirror
========================================

With the first-cut sizes the output noise from 10 kHz to 8 MHz was
41.5 uVrms at fast_hot, against a limit of 40 uVrms. At tt each mirror
device gave 20 uVrms, each input device 16 uVrms and the 300 ohm source
6 uVrms.

The kit's nfet_01v8_lvt has a drain noise of about 1.8 times 4kT gm even at
L = 3, so the mirror outweighed the pair although its gm was only 0.57 times
the pair's. Raising the mirror's Vgs helps little for the headroom it costs.
A 6/3 device, 88 mV above the 12/3 one, cut the noise current only from 2.38
to 2.04 pA/rtHz.

The mirror devices are now 18/1 with 3 kOhm under each source, and the mirror
node stays near 0.61 V at tt. With gm R near 1 the degeneration halves each
device's noise current, and the resistor adds back less than that. The output
noise is now 33.8, 31.1 and 34.7 uVrms at tt, slow_cold and fast_hot, with
38 uA in the tail at tt.
