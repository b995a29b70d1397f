OTRA boosters out of headroom at slow_cold and fast_hot
=======================================================

The first-cut OTRA held both input drains at the Vgs of a 2 uA nfet_01v8
booster, about 0.85 V at tt. The NMOS cascodes then needed gates near
1.6 V because their sources sit 0.85 V above the body. At slow_cold the
booster loads were 0.22 V into triode and the cascodes 31 mV into triode.
At fast_hot the mirror boosters held the mirror devices at 0.12 V across
against a Vdsat of 0.22 V.

Every booster reference here is a threshold, while the devices that it
protects need their Vdsat. The two move apart by about 0.3 V between
slow_cold and fast_hot.

The boosters are gone. The NMOS cascodes share one gate from a
strong-inversion lvt diode on vcm, and the PMOS cascodes share one gate
from a strong-inversion PMOS diode, so both references follow Vdsat. Every
saturated device is now 50 mV or more inside saturation at tt, slow_cold
and fast_hot in the filter at rest.
