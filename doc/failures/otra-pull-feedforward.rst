OTRA pull path: feedforward capacitor
=====================================

With the pull device at 30 times its diode, the diode carried about 1.3 uA
and the pull gate lagged the gain node. A capacitor from the gain node to
the pull gate was tried to carry the fast part of the drive.

It made the output stage slower. The capacitor loads the pull node, and at
low frequency the pull gate already moves further than the gain node, so
the capacitive path can only pull the transfer down and adds a pole-zero
pair below the unity-gain frequency. The excess phase of the
transresistance at 10 MHz was 14 degrees with 0.2 pF and 47 degrees with
0.8 pF.

The capacitor is gone. The pull device is 20 times its diode and the copy
is a third of the push device, so the output stage has about eight times
the push device's gm. The excess phase of the transresistance at 20 MHz is
18 degrees, against 30 degrees with the pull at 10 times its diode.
