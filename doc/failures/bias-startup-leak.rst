Bias start-up stays on in the running core
==========================================

With a single 0.42/20 PMOS pulling the sense node up and a 1/2 NMOS pulling it
down, the sense node sat at 1.2 V with the core running at tt. The start-up
device kept injecting about 1 uA into the core, which raised every output
current.

The pull-up carried 0.9 uA with its gate on vss, and the 1/2 pull-down could
not sink that at the running gate voltage of the NMOS pair.

The pull-up is now four 0.42/20 devices in series with their gates on ngate,
so the running core throttles it to 90 nA at tt and 190 nA at fast_hot. The
pull-down is 4/1 and holds the sense node below 4 mV at every corner.
