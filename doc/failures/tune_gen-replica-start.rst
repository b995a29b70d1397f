Replica loop stuck off at power-up
==================================

The replica loop sets the replica current with two NMOS devices on ctl: a sink
that returns the current from vcm, and a twin that draws the same current
through the PMOS diode on pg. Without a cascode the twin's drain sits 0.5 to 1
V above the sink's, and vcm took 0.14 uA at tt and 0.19 uA at fast_hot, close
to its 0.2 uA limit. A cascode with its gate on vrep holds the twin's drain
near vcm and brought vcm to 3 nA at tt.

That cascode is off while vrep is low. After a 1 ms ramp at tt, vrep stayed at
0.16 V, ctl sat at 1.1 V, the buffer pulled gbbuf to 0.24 V and vref gave 23
uA into the string. A fixed 60 nA pull-down on pg broke the deadlock, but vrep
then took about 13 us to settle after a 1 us ramp at tt, and the pull-down
stayed on vcm. A start device that a detector on vrep released at 0.8 V was
fast, but at slow_cold it let go before the replica conducted: the replica's
middle node, left floating, followed the vrep step up through the gate
capacitance of the upper device, the error amplifier read it as too much
current and held ctl low for another 3 us.

The start device now pulls 1 uA from pg until ctl itself rises. Its detector
is a copy of the sink, so it releases only once the error amplifier drives the
replica current, and 1 uA is below the least replica current of 2.3 uA, so the
loop always ends in control. With the detector first drawn 1 um wide and 1 um
long, it failed to release at fast_hot with 14 uA of bias and left 1.6 uA on
vcm. The copy of the sink releases at tt, slow_cold, fast_hot and ss, 85 C
with 7 to 14 uA of bias, and vrep reaches its final value 3 to 4 us after the
start of a 1 us ramp.
