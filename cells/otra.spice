* Operational transresistance amplifier
.subckt otra inp inn out vcm ib vdd vss miller_side=12

* Bias from the 10 uA reference
* 10 uA at Vov 0.18 V, L = 2 so that the sinks copy it at 0.5 V drain
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_copy pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA, the PMOS bias line
xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Input sinks
* 9 x ref, 98 uA: above the 60 uA inward peak of the THD test
xsink_p inp ib vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
xsink_n inn ib vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58

* Common-gate inputs
* gm 1.5 mS at 98 uA for about 500 ohm input resistance
xcg_p cas_p gate_cg inp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcg_n cas_n gate_cg inn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Common-gate bias
* The replica runs at the input density with its source on vcm, so the
* inputs sit on vcm without drawing current from it. W = 1.6 rather than
* the scaled 1.2 cancels the narrow-width shift of the small device.
xreplica_src gate_cg pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica gate_cg gate_cg vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78
xreplica_sink vcm ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.8 pF holds the gate against the input swing coupled through Cgs
xgate_cap gate_cg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Regulated cascodes on both input drains
* Both drains sit at one booster Vgs, so the two inputs see the same load.
xcas_p mir_in casg_p cas_p vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcas_n gain casg_n cas_n vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 2 uA boosters, L = 2 puts the input drains 0.3 V above the inputs
xboost_p casg_p cas_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_p_load casg_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xboost_n casg_n cas_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_n_load casg_n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Current mirror of the p path
* Vdsat 0.16 V at 98 uA, pole near 500 MHz
xmir_cas mir_in mcasg_in mir_top vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmir mir_top mir_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmir_out out_top mir_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmir_out_cas gain mcasg_out out_top vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* Single-device boosters hold both mirror drains at their own Vsg of about
* 0.31 V, so the two mirror halves see equal Vds and the gain node sees a
* regulated cascode.
xmboost_in mcasg_in mir_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmboost_in_load mcasg_in ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmboost_out mcasg_out out_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmboost_out_load mcasg_out ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Output stage
* Push: 116 uA quiescent, Vsg 0.62 V keeps the gain node low enough for
* the mirror cascode
xpush out gain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Pull: 30 x the diode, up to 600 uA into the pairs
xpull out pull vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Class-AB drive of the pull device
* The pull diode takes 20 uA less a sixth of the push current, so the pull
* device turns off as the push device takes the load and the quiescent
* current does not depend on the supply.
xpush_copy copy gain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.67 l=0.35 ad=0.774 as=0.774 pd=5.92 ps=5.92
xcopy_diode copy copy vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_mirror pull copy vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 uA from the PMOS bias line
xpull_src pull pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1/30 of the pull device
xpull_diode pull pull vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.25 ad=0.464 as=0.464 pd=3.78 ps=3.78

* Miller compensation
* A side of 12 um, 0.29 pF, keeps 60 degrees or more in the summers up to the
* top code. Integrators pass a larger side, since their capacitor closes a
* second loop through the input.
xmiller gain miller_r sky130_fd_pr__cap_mim_m3_1 w={miller_side} l={miller_side}
* about 24 kohm, a left-half-plane zero above the unity-gain frequency
xmiller_zero miller_r out vss sky130_fd_pr__res_high_po w=0.69 l=8

* Wire loads
cwgain gain vss 5f
cwmir mir_in vss 10f
.ends otra
