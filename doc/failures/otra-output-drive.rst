OTRA output stage too weak for the pairs
========================================

A single summer with two pairs of load gave 7.3 % THD at 150 mV and 1 MHz
with an output quiescent current of 110 uA. Doubling the output stage
brought it to 1.3 %.

Each pair carries kappa G, about 0.75 mS, so an OTRA output drives about
450 ohm and 330 uA at the THD peak. The output stage gain is near one, so
the OTRA loop gain of about 30 at 1 MHz is all that corrects the class-AB
transfer.

The pull device was widened to 48 um with a subtraction source of 20 uA,
which gives 1.8 % in one summer. The filter still reads -25 dBc, and the
thd rows stay open. Lowering kappa, which sets the load, is the lever.
