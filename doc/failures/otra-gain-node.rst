OTRA gain node loaded by the PMOS mirror
========================================

The first OTRA, with a plain PMOS cascode mirror into the gain node, gave a
summer of two pairs a gain of -4.5 dB where the pairs ask for 0 dB. Its
loaded transresistance was about 90 kohm.

The pfet_01v8_lvt devices of the mirror sat at 0.23 V across, next to their
Vdsat of 0.24 V, and even in saturation this device gives an intrinsic gain
of only 5 to 7 at L = 0.5 um. The cascode could not lift the output
resistance above a few tens of kilohms.

Both mirror halves now have a single-transistor booster that holds their
drains at its own Vsg of about 0.31 V, and both common-gate drains have an
NMOS booster. The loaded transresistance is 6.9 Mohm at tt.
