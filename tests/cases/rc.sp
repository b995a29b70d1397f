* RC low-pass for the raw-file tests
r1 in out 1k
c1 out 0 159.155n
vin in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1m 2m)
.control
set num_threads=1
ac dec 5 10 1e5
write rc_ac.raw v(out)
tran 10u 200u
set filetype=ascii
write rc_tran_ascii.raw v(out)
.endc
.end
