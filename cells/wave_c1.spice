* First shunt-capacitor section
.subckt wave_c1 a1 a2 y b2 ga gb vcm ib_y ib_b2 vdd vss

* Integrator: y = (a1 + a2) / (1 + s tau), tau = 1 / (2 w0)
* A Miller capacitor of side 15 um with a 2.4 kohm zero keeps the loop
* through the integrating capacitor below unity gain before the OTRA's
* second poles.
xotra_y py ny y vcm ib_y vdd vss otra miller_side=15 rz_l=4
xpair_y_a1 a1 py ny ga gb vcm mosc_pair
xpair_y_a2 a2 py ny ga gb vcm mosc_pair
xpair_y_fb y ny py ga gb vcm mosc_pair
* The dummy pair and the capacitor on py balance the inputs, so that the
* common current of the pairs moves both inputs alike.
xpair_y_dummy vcm ny py ga gb vcm mosc_pair
* tau G less the transresistance capacitance of the OTRA, 0.8 pF; the
* OTRA's own Miller capacitor carries the rest of tau G
xcap_y y ny sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcap_y_bal py vcm sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Summer: b2 = y - a2
xotra_b2 pb nb b2 vcm ib_b2 vdd vss otra
xpair_b2_y y pb nb ga gb vcm mosc_pair
xpair_b2_a2 a2 nb pb ga gb vcm mosc_pair
xpair_b2_fb b2 nb pb ga gb vcm mosc_pair
xpair_b2_dummy vcm pb nb ga gb vcm mosc_pair

.ends wave_c1
