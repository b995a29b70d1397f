* Output buffer closed loop
.include header.spice
.include design.spice
.include params.spice

* Select the sparse solver because .noise fails under KLU
.options sparse

* Supplies and bias
* Take ib from the bias block so that the buffer's currents follow it over the
* corners. Its supply and ib pass through zero-volt sources, whose sum is its
* quiescent current.
vdd vdd 0 {vdd} ac 0
vcm cm 0 {vcm}
vbuffer_supply vdd vdd_buffer 0
vbuffer_ib ib7 ib 0
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias
vhold0 ib0 0 0.6
vhold1 ib1 0 0.6
vhold2 ib2 0 0.6
vhold3 ib3 0 0.6
vhold4 ib4 0 0.6
vhold5 ib5 0 0.6
vhold6 ib6 0 0.6
vhold8 ib8 0 0.6

* Source and load
vsig sig 0 dc {vcm} ac 1 sin({vcm} 0.15 1meg)
rsource sig inp 300
rcm cm load 100
rload out load 10k
cload out load 2p

xdut inp out out ib vdd_buffer 0 out_buffer

.control
set num_threads=1

* Measure current and offset
op
let idd_ua = (i(vbuffer_supply) + i(vbuffer_ib))*1e6
let ib_ua = i(vbuffer_ib)*1e6
echo ib_ua = $&ib_ua
let offset_mv = (v(out)-v(inp))*1e3
echo idd_ua = $&idd_ua
echo offset_mv = $&offset_mv

* Measure gain at 100 kHz
ac lin 1 100k 100k
let gain_db = db(v(out)/v(inp))
echo gain_db = $&gain_db

* Measure supply rejection at 1 MHz
alter @vsig[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let psrr_db = -db(v(out))
echo psrr_db = $&psrr_db
alter @vsig[acmag] = 1
alter @vdd[acmag] = 0

* Integrate output noise
noise v(out) vsig dec 50 10k 8meg
let noise_uvrms = onoise_total*1e6
echo noise_uvrms = $&noise_uvrms

* Save the drain margins of every transistor
set ndevices = ( xbias_diode_a xbias_diode_b xbias_diode_c xbias_diode_d xbias_sink xload_diode xload xout_sink )
set pdevices = ( xbias_load xtail xin_neg xin_pos xout_source )
foreach dev $ndevices
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
end
foreach dev $pdevices
  save @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
end
save v(out) v(inp)

* Run ten cycles after settling
tran 1n 13u 3u 1n

* Find the least drain margin
let least_margin = 10
set least_device = none
foreach dev $ndevices
  let margin = vecmin(abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  if margin < least_margin
    let least_margin = margin
    set least_device = $dev
  end
end
foreach dev $pdevices
  let margin = vecmin(abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  if margin < least_margin
    let least_margin = margin
    set least_device = $dev
  end
end
echo least_vds_margin_v = $&least_margin
echo least_vds_margin_device = xdut.$least_device

* Write the uniform transient
linearize v(out) v(inp)
write out_buffer.raw v(out) v(inp)

* Take THD from harmonics 2 to 9 over ten whole cycles
let wave = v(out)[0,9999]
let phase = 2*pi*1e6*(time[0,9999] - time[0])
let fundamental = 0
let harmonics = 0
let k = 1
while k < 10
  let amplitude = 2*sqrt(mean(wave*cos(k*phase))^2 + mean(wave*sin(k*phase))^2)
  if k = 1
    let fundamental = amplitude
  else
    let harmonics = harmonics + amplitude^2
  end
  let k = k + 1
end
let thd_dbc = db(sqrt(harmonics)/fundamental)
let amplitude_mv = fundamental*1e3
echo amplitude_mv = $&amplitude_mv
echo thd_dbc = $&thd_dbc
.endc
.end
