Trim range short of the slow_cold mismatch spread
=================================================

With the string's taps in steps of 4 % of ga - gb, the trim could not reach
4 MHz on every mismatch sample at slow_cold. Samples 1 and 8 ended at code 31
with 3.76 and 3.27 MHz on the extracted core, and each code step moved the
corner by 3.17, 3.14 and 3.26 % on average at tt, slow_cold and fast_hot, so
the 31 steps spanned 2.6 to 1 and slow_cold trimmed at code 29 of 31.

Two causes were found.

* Each pair works into an OTRA input of about 1 kohm, so the corner follows a
  tap's height r above gb only as r / (1 + beta r). With the gate lines held
  by ideal sources, beta is 0.36 at fast_hot, 0.47 at tt and 0.48 at
  slow_cold. The top code, whose tap sat 4 % under vref, then gave only
  4.23 MHz at slow_cold.
* The replica loop's error amplifier (a 4/2 PMOS pair on a 2/4 NMOS mirror)
  had an offset of several mV, which the replica multiplies by 3.4 into Vb.
  At code 31 gb spread from 1.220 to 1.267 V over samples 1 to 10 at
  slow_cold, up to 12 % of ga - gb there. With the mismatch of tune_gen
  alone switched off, sample 8 gave 3.89 MHz at code 31 instead of 3.27 MHz;
  with that of the core or of the bias block switched off it gave 3.49 and
  3.42 MHz.

Three changes to tune_gen were run, each on the extracted core.

1. Taps spaced for 4 % steps of the corner with beta = 0.46, the top tap
   1.5 % under vref, and the error amplifier at 24/12 on 8/16. The mean step
   became 3.95, 3.93 and 4.11 %, and gb spread from 1.232 to 1.245 V over
   samples 1 to 10 (other draws than before, since the string has other
   fingers). The top code reached 4.23 MHz at slow_cold, but the core's
   and bias block's mismatch still spread the corner at code 31 from 0.89 to
   1.23 times its nominal value over 30 samples, and sample 25 would have
   ended at 3.77 MHz.
2. As 1, with the replica's drain reference lowered from 7.02 to 6.65 % of
   vref - vcm, which takes Vb down about 13 mV. The top code reached
   4.55 MHz at slow_cold, and all 30 samples at slow_cold (codes 22 to 30)
   and 10 at ss, 1.62 V, 85 C (codes 27 to 30) trimmed to 3.93 to 4.07 MHz.
   But the function bench's margin at slow_cold, +0.10 dB before, fell to
   -0.47 dB at code 28 and 4.06 MHz. With the top tap 4 % under vref the
   trim landed at 3.995 MHz and the margin was still -0.13 dB. At the same
   corner the lower Vb puts the 12 MHz tone 0.3 dB higher in the transient
   (23.87 against 24.19 dB under the 1 MHz tone), while the ac attenuation
   does not move.
3. As 2, with beta = 0.378 and the top tap 6.5 % under vref. The nominal
   corners then trim at 3.95 MHz, where the short stopband leaves the most
   margin at 12 MHz.

The third is kept. In the sign-off run the function margin is -0.58, +0.11
and +0.08 dB at tt, slow_cold and fast_hot, and the mean step is 3.80, 3.76
and 3.96 %. The smaller beta makes the steps a little short of 4 %. With
beta = 0.42 and the top tap 5.5 % under vref, slow_cold trimmed at
3.96 MHz and its margin was +0.03 dB.

Enlarging the OTRA's common-mode detector to 16 times its area, tried in a
copy of the extracted core, moved the high samples (sample 17 from 5.18 to
4.62 MHz at code 31) but not the low ones (sample 1 from 3.82 to 3.73 MHz,
sample 25 from 3.77 to 3.78 MHz), and was not pursued.
