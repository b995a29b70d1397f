* Operational transresistance amplifier
.subckt otra inp inn out vcm ib vdd vss miller_side=21 rz_l=4

* Bias from the 10 uA reference
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_copy pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Returns
* 12.2 kohm sets 41 uA at 0.5 V, the quietest way to carry the input current.
* The clamps carry the common current beyond about 20 uA, so the inputs need
* no more than this.
xret_p inp vss vss sky130_fd_pr__res_high_po_2p85 l=105
xret_n inn vss vss sky130_fd_pr__res_high_po_2p85 l=105

* Common-gate inputs
* Weak inversion at 41 uA for the lowest voltage noise per current
xcg_p cas_p gate_cg inp vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58
xcg_n cas_n gate_cg inn vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.5 ad=69.6 as=69.6 pd=480.58 ps=480.58

* Common-gate bias
* The replica runs 5 uA at the input density with its source on vcm, so the
* inputs sit on vcm while the returns carry the input current.
xreplica_src gate_cg pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica gate_cg gate_cg vcm vss sky130_fd_pr__nfet_01v8_lvt w=29.5 l=0.5 ad=8.555 as=8.555 pd=59.58 ps=59.58
* 1.8 pF holds the gates against the common input swing coupled through Cgs
xgate_cap gate_cg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Cascode bias
* A strong-inversion diode on vcm puts the input drains about 0.11 V above
* the inputs at every corner.
xcasb_src casg pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasb casg casg vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=2 ad=0.261 as=0.261 pd=2.38 ps=2.38
xcasg_cap casg vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* takes the replica and cascode bias currents, 7.5 uA, back out of vcm
xvcm_sink vcm ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* NMOS cascodes
* Both drains sit at one bias, so the two inputs see the same load
xcas_p mir_in casg cas_p vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcas_n gain casg cas_n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* PMOS mirror of the p path
* Vov 0.16 V keeps the mirror's noise down and still leaves the diode
* 0.75 V above the inputs at slow_cold.
xmir mir_top mir_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 0.5 % wider than the diode: the p path gains what the finite
* transresistance costs the passband
xmir_out out_top mir_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60.3 l=1 ad=17.487 as=17.487 pd=121.18 ps=121.18
* wide and long for output resistance at Vov 0.05 V
xmir_cas mir_in pcasg mir_top vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=1 ad=104.4 as=104.4 pd=720.58 ps=720.58
xmir_out_cas gain pcasg out_top vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=1 ad=104.4 as=104.4 pd=720.58 ps=720.58

* Mirror cascode bias
* A PMOS diode at 2.5 uA sets both mirror halves about 60 mV into
* saturation, following the mirror's Vdsat over the corners.
xpcb pcasg pcasg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.3 l=3 ad=0.667 as=0.667 pd=5.18 ps=5.18
xpcb_sink pcasg ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcasg_cap pcasg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Output stage
* Push: about 60 uA quiescent, L = 1 keeps its Vsg spread over the corners
* inside the window that the cascodes leave for the gain node
xpush out gain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* Pull: 20 x its diode, up to 700 uA into the pairs
xpull out pull vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Class-AB drive of the pull device
* The pull diode takes 35 uA less half the push current, so the pull device
* turns off as the push device and the helper take the load. The output
* stage has about ten times the push device's gm.
xpush_copy copy gain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcopy_diode copy copy vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_mirror pull copy vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull_src pull pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=27.6 l=2 ad=8.004 as=8.004 pd=55.78 ps=55.78
xpull_diode pull pull vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38

* Sourcing helper
* The catch device hands the helper diode whatever the copy mirror draws
* beyond the pull diode's share, so the helper takes over where the pull
* device lets go. Both mirror their share 20 times, and the stage keeps about
* ten times the push device's gm however mismatch splits the rest current.
* twice the bias replica, for a low Vgs at the sourcing peak
xhelp_catch hlp help_bias pull vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a twentieth of the helper, the pull device's own ratio
xhelp_diode hlp hlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.2 pF holds the helper gate against the output through Cgd, which
* otherwise rings with the gate lines near 200 MHz
xhelp_cap hlp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhelp out hlp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Catch bias
* smallest source from pbias
xhelp_bias_src help_bias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* half the catch, so the helper idles near 5 uA at tt
xhelp_bias_top help_bias help_bias help_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches the pull diode
xhelp_bias_bottom help_mid help_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.25 ad=0.696 as=0.696 pd=5.38 ps=5.38
* holds the catch gate against the pull node
xhelp_bias_cap help_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Miller compensation
* A side of 21 um, 0.88 pF, holds the summers above 50 degrees at fast_hot
* and code 31 on the extracted core, whose wiring adds about 170 fF to the
* gain node and 350 fF to the output; 20 um gave 47 degrees there. A larger
* side takes the summers' bandwidth that the stopband needs at 12 MHz.
* Integrators pass their own side.
xmiller gain miller_r sky130_fd_pr__cap_mim_m3_1 w={miller_side} l={miller_side}
* 2.4 kohm at l = 4, a left-half-plane zero near the second poles; above
* the zero the transresistance flattens at about this resistance, and with
* 3.8 kohm the summers' loops rose back through unity near 150 MHz
xmiller_zero miller_r out vss sky130_fd_pr__res_high_po_0p69 l={rz_l}

* Common-mode clamps
* detector: PMOS pair, both inputs against vcm, 2.5 uA a side
xcm_tail ctail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_p ca inp ctail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_n ca inn ctail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_r1 cgn vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_r2 cgn vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS clamp gate
xcm_nsub cgn ca vss vss sky130_fd_pr__nfet_01v8_lvt w=2.2 l=4 ad=0.638 as=0.638 pd=4.98 ps=4.98
xcm_rn cgn cgn_ref vss sky130_fd_pr__res_high_po_0p35 l=645
xcm_nref cgn_ref cgn_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcm_nref_src cgn_ref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PMOS clamp gate
xcm_ad ca ca vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_am cam ca vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_ac cgp gate_cg cam vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_psub cgp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 ad=1.247 as=1.247 pd=9.18 ps=9.18
xcm_rp cgp cgp_ref vss sky130_fd_pr__res_high_po_0p35 l=645
xcm_pref cgp_ref cgp_ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=7 as=7 pd=49 ps=49
xcm_pref_snk cgp_ref ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clamps
xclamp_np inp cgn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp_nn inn cgn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclamp_pp inp cgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=7 as=7 pd=49 ps=49
xclamp_pn inn cgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=7 as=7 pd=49 ps=49

.ends otra
