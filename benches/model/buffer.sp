* Output buffer block of the model: its response and noise into the bench's load
.include header.spice
.include design.spice
.include params.spice
* KLU breaks .noise
.options sparse

vsupply vdd 0 {vdd}
vcommon vcm 0 {vcm}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
* each other bias output into a diode like the reference device of an OTRA
xload0 ib0 ib0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xload8 ib8 ib8 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2

* The core's output node drives the buffer, which drives the bench's load
vsignal y3 0 dc {vcm} ac 1
xbuffer y3 vout vout ib7 vdd 0 out_buffer
cload vout vcm 2p
rload vout vcm 10k

.control
set num_threads=1
ac dec 20 1e3 1e9
write buffer_ac.raw v(vout)
noise v(vout) vsignal dec 20 1e3 1e8
setplot previous
write buffer_noise.raw onoise_spectrum
.endc
.end
