Core layout: summers' phase margin on the extracted core
========================================================

On the first extracted core the summers fell to 47.8 degrees at fast_hot
and code 31, against the 50 degrees that otra_stability asks and 55.5
degrees on the schematic (stability bench at fast_hot, with the Miller
capacitor at 20 um). The wiring added about 420 fF to each OTRA output,
200 fF to each gain node and 180 fF to each summer input, against the
schematic's estimates of 20, 5 and 10 fF. Every terminal went up past the
tallest item of its row, and the tracks of the outputs ran to trunks at the
far left of the core.

Three changes were tried, each with one stability run at fast_hot.

* The output stage moved right of the pairs, next to the trunks, which
  moved to the right: 44.3 degrees. The outputs lost 10 % of their load,
  but the cascode sources now crossed the pairs.
* Every item hung from its row's ceiling, so that each wire up to the
  channel stays short: 46.8 degrees, with 360 fF on the outputs, 173 fF on
  the gain nodes and 150 fF on the summer inputs.
* The summers' Miller capacitor grew from 20 to 21 um: 52.6 degrees, the
  least of the four summers. This is the layout that is kept. The larger
  capacitor costs stopband, so the attenuation and function rows lose
  margin against the schematic (see the page Layout).
