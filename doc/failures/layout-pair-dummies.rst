Core layout: dummy fingers of the pairs in LVS
==============================================

Each pair is drawn as one diffusion of six fingers, dummy, a, b, b, a,
dummy, with the dummies on the p stripe and their gates on vcm. LVS found
14 nfet_01v8_lvt devices more in the layout than in the schematic, one for
each OTRA input after parallel devices were merged. Sign-off drops a dummy
only when all its terminals are shorted, and these dummies have their gate
on vcm, away from their p stripe.

Tying the dummy gates to p would make them shorted, but it would hang
about 100 fF of gate capacitance in depletion on each OTRA input. The
dummies are now in the schematic of mosc_pair instead, as two 9.35/5.5 um
devices from p to p with their gates on the body line, and the junction
areas of all four devices follow the drawn stripes. LVS then matched 530
devices and 14 ports.
