* Second shunt-capacitor section
.subckt wave_c3 a1 y b1 ga gb vcm ib_y ib_b1 vdd vss

* Integrator: y = a1 / (1 + s tau), tau = 1 / (2 w0)
* Its a2 wave is zero, so it has no pair for a2 and its inputs balance
* without a dummy.
* A Miller capacitor of side 18 um with a 1.0 kohm zero keeps the loop
* through the integrating capacitor below unity gain before the OTRA's
* second poles. This OTRA also drives the output buffer, so it needs more
* than the c1 integrator.
xotra_y py ny y vcm ib_y vdd vss otra miller_side=18 rz_l=1
xpair_y_a1 a1 py ny ga gb vcm mosc_pair
xpair_y_fb y ny py ga gb vcm mosc_pair
* tau G less the transresistance capacitance of the OTRA, 0.8 pF; the
* OTRA's own Miller capacitor carries the rest of tau G
xcap_y y ny sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcap_y_bal py vcm sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Summer: b1 = y - a1
xotra_b1 pb nb b1 vcm ib_b1 vdd vss otra
xpair_b1_y y pb nb ga gb vcm mosc_pair
xpair_b1_a1 a1 nb pb ga gb vcm mosc_pair
xpair_b1_fb b1 nb pb ga gb vcm mosc_pair
xpair_b1_dummy vcm pb nb ga gb vcm mosc_pair

.ends wave_c3
