OTRA with a catch mirror rings above 50 MHz
===========================================

The first class-A replacement of the first-cut OTRA kept its common-gate
inputs but gave each a res_high_po return instead of a 98 uA sink, held
both gates from one vcm replica through a 200 kohm and 2.5 pF filter, and
caught the common-mode current in a degenerated PMOS mirror. A second stage,
an NMOS pair comparing the gain node with the mirror diode, kept both
sensing drains at the same voltage and drove the push device, and the pull
device took a copy of the push current. With ideal gate lines and bias at
tt the filter read 285 uVrms of noise (sensing devices 172, pairs 173,
catch mirror 126, returns 70), a loaded Rm0 of 3.7 Mohm and a gain of
-0.02 dB. These are development runs outside the repository.

Its loop gains cross unity a second time between 60 and 90 MHz with a
negative margin, and a 20 mV step at vin leaves 40 to 80 mV of sustained
ringing. The Miller capacitor spans the second stage only, so the output
stage and its 55 MHz pole (about 450 ohm of pairs against 6 pF of their
gates) sit outside it, and the class-AB pull follows the push through a
diode that runs at 1.5 uA, so the pull lags the push near 70 MHz.

A capacitor from the push gate to the pull gate and a larger capacitor on
the pull gate both made it worse. The gain path needs its compensation to
span the output stage; see the following notes.
