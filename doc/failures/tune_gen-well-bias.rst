Tap diffusions forward-biased with vref first
=============================================

With the n-wells of the selection tree and the gb chain at vdd, bringing vref
up while vdd stays at 0 V drew 0.86 mA from vref, steady, at tt.

Every PMOS switch has a p+ diffusion on a tap between 1.3 V and 1.5 V. With its
n-well at 0 V, each of these junctions is forward-biased, and only the string
resistance above the taps limits the current.

The n-wells of the tree and of the gb chain now sit at vref, which is never
below a tap, so no junction can conduct. The vref current with vdd at 0 V is
now 16 uA at tt and 19 uA with res low at -40 C. It is a little above the
normal 15 uA because the switch gates are then at 0 V and the tree joins the
taps together.
