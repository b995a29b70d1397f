Slow bias start-up with the cascode bypass
==========================================

After the 5 pF bypass went onto pcas, the core took 11.7 us after a 1 us
supply ramp to come within 5 % of its final current at tt, against 1.2 us
without the capacitors.

The start-up device injected current from pgate into ngate. The rising ngate
turned on the sense pull-down at once, so the start-up throttled itself to a
few tens of nA while the capacitors held pcas, and with it every PMOS
cascode, near vdd. The core then had to discharge 5 pF with its own small
current.

The start-up device now pulls pcas straight to vss. It sinks up to 60 uA, and
ngate rises only once the PMOS side conducts. Settling after a 1 us ramp is
now 0.5 us at tt and at most 2.1 us at any corner.
