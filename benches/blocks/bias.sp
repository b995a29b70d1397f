* Bias block operating point and supply rejection
.include header.spice
.include design.spice
.include params.spice

* Supply and block
vdd vdd 0 dc {vdd} ac 1
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias

* Output levels
vload0 ib0 0 0.6
vload1 ib1 0 0.6
vload2 ib2 0 0.6
vload3 ib3 0 0.6
vload4 ib4 0 0.6
vload5 ib5 0 0.6
vload6 ib6 0 0.6
vload7 ib7 0 0.6
vload8 ib8 0 0.6

.control
set num_threads=1
let least_margin = 10
set least_device = none
let worst_error = 0
set worst_output = none

* Sweep the output level
foreach level 0.6 1.0
  alter vload0 dc = $level
  alter vload1 dc = $level
  alter vload2 dc = $level
  alter vload3 dc = $level
  alter vload4 dc = $level
  alter vload5 dc = $level
  alter vload6 dc = $level
  alter vload7 dc = $level
  alter vload8 dc = $level
  op
  echo "output level $level V"
  let idd_ua = -i(vdd) * 1e6
  let ib0_ua = i(vload0) * 1e6
  let ib1_ua = i(vload1) * 1e6
  let ib2_ua = i(vload2) * 1e6
  let ib3_ua = i(vload3) * 1e6
  let ib4_ua = i(vload4) * 1e6
  let ib5_ua = i(vload5) * 1e6
  let ib6_ua = i(vload6) * 1e6
  let ib7_ua = i(vload7) * 1e6
  let ib8_ua = i(vload8) * 1e6
  print idd_ua ib0_ua ib1_ua ib2_ua ib3_ua ib4_ua ib5_ua ib6_ua ib7_ua ib8_ua

* Compare each output with twice the current of the PMOS diode
  let intended_ua = 2e6 * abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
  let own_ua = idd_ua - (ib0_ua + ib1_ua + ib2_ua + ib3_ua + ib4_ua + ib5_ua + ib6_ua + ib7_ua + ib8_ua)
  print intended_ua own_ua
  foreach output 0 1 2 3 4 5 6 7 8
    let error_pct = 100 * (i(vload{$output}) * 1e6 / intended_ua - 1)
    if abs(error_pct) > abs(worst_error)
      let worst_error = error_pct
      set worst_output = "ib{$output}, outputs at {$level}"
    end
  end

* Find the least saturation margin
  let level_margin = 10
  foreach device xmp1 xmp2 xmc1 xmc2 xmo0 xmco0 xmo1 xmco1 xmo2 xmco2 xmo3 xmco3 xmo4 xmco4 xmo5 xmco5 xmo6 xmco6 xmo7 xmco7 xmo8 xmco8
    let margin = @m.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let level_margin = min(level_margin, margin)
    if margin < least_margin
      let least_margin = margin
      set least_device = "{$device}, outputs at {$level}"
    end
  end
  foreach device xmn1 xmn2a xmn2b xmn2c xmn2d xmnc1 xmnc2
    let margin = @m.xbias.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let level_margin = min(level_margin, margin)
    if margin < least_margin
      let least_margin = margin
      set least_device = "{$device}, outputs at {$level}"
    end
  end
  let least_vds_margin_v = level_margin
  set rawname = bias_op_1v0.raw
  if $level < 0.8
    set rawname = bias_op_0v6.raw
  end
  write $rawname vdd#branch vload0#branch vload1#branch vload2#branch vload3#branch vload4#branch vload5#branch vload6#branch vload7#branch vload8#branch intended_ua own_ua least_vds_margin_v
end
echo "least_vds_margin_v = $&least_margin ($least_device)"
echo "worst_output_error_pct = $&worst_error ($worst_output)"

* Read the transconductance of the unit core device, which the loop holds near 1/Rs
alter vload0 dc = 0.6
alter vload1 dc = 0.6
alter vload2 dc = 0.6
alter vload3 dc = 0.6
alter vload4 dc = 0.6
alter vload5 dc = 0.6
alter vload6 dc = 0.6
alter vload7 dc = 0.6
alter vload8 dc = 0.6
op
let core_gm_us = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
echo "core_gm_us = $&core_gm_us"

* Measure supply gain to ib0 at 0.6 V
ac dec 10 1k 100meg
let ib0_per_vdd_ua_per_v = vm(vload0#branch) * 1e6
meas ac supply_gain_ua_per_v_1mhz find ib0_per_vdd_ua_per_v at=1meg
meas ac supply_gain_ua_per_v_1khz find ib0_per_vdd_ua_per_v at=1k
let ripple = supply_gain_ua_per_v_1mhz * 20
echo "ib0_ripple_na_20mv_1mhz = $&ripple"
write bias_ac.raw vload0#branch
.endc
.end
