* Series-inductor section
.subckt wave_l2 a1 a2 x b1 b2 ga gb vcm ib_x ib_b1 ib_b2 vdd vss

* Integrator: x = (a1 - a2) / (1 + s tau), tau = 1 / w0
* A Miller capacitor of side 20 um with a 2.4 kohm zero keeps the loop
* through the integrating capacitor below unity gain before the OTRA's
* second poles.
xotra_x px nx x vcm ib_x vdd vss otra miller_side=20 rz_l=4
xpair_x_a1 a1 px nx ga gb vcm mosc_pair
xpair_x_a2 a2 nx px ga gb vcm mosc_pair
xpair_x_fb x nx px ga gb vcm mosc_pair
xpair_x_dummy vcm px nx ga gb vcm mosc_pair
* tau G less the transresistance capacitance of the OTRA, 1.6 pF; the
* OTRA's own Miller capacitor carries the rest of tau G
xcap_x x nx sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcap_x_bal px vcm sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* Summer: b1 = a1 - x
xotra_b1 p1 n1 b1 vcm ib_b1 vdd vss otra
xpair_b1_a1 a1 p1 n1 ga gb vcm mosc_pair
xpair_b1_x x n1 p1 ga gb vcm mosc_pair
xpair_b1_fb b1 n1 p1 ga gb vcm mosc_pair
xpair_b1_dummy vcm p1 n1 ga gb vcm mosc_pair

* Summer: b2 = a2 + x
xotra_b2 p2 n2 b2 vcm ib_b2 vdd vss otra
xpair_b2_a2 a2 p2 n2 ga gb vcm mosc_pair
xpair_b2_x x p2 n2 ga gb vcm mosc_pair
xpair_b2_fb b2 n2 p2 ga gb vcm mosc_pair
xpair_b2_dummy vcm n2 p2 ga gb vcm mosc_pair

.ends wave_l2
