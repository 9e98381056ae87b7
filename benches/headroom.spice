Headroom of every OTA signal-path device in the channel at rest
* The channel sits at its operating point with no imbalance. For each OTA the
* deck prints the PMOS pair's |Vgs| and the saturation margin |Vds| - |Vdsat|
* of every device in its signal path, and readout.post headroom prints
* worst_margin_v, the least of them all. A margin below zero means a device
* has left saturation. The low-pass
* follower is checked once more with vcm at 0.53 V, the top of the range that
* the demodulated signal reaches.
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout
Vdelta delta 0 0

* Only names that the extracted charge amplifier keeps are read there: XM1A
* and XM2A stand for both halves of each input in the merged netlist. Every
* margin goes out as OTA_DEVICE_margin_v. The pair and tail figures under
* their older names repeat two of them.
.control
op

* charge amplifier
foreach device xm1a xm2a xm7 xm6
  let margin = abs(@n.xchip.xcharge.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xchip.xcharge.{$device}.nsg13_lv_pmos[vdss])
  echo "ca_{$device}_margin_v = $&margin"
end
foreach device xm3 xm4 xm5
  let margin = abs(@n.xchip.xcharge.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xchip.xcharge.{$device}.nsg13_lv_nmos[vdss])
  echo "ca_{$device}_margin_v = $&margin"
end
let ca_pair_vgs = abs(@n.xchip.xcharge.xm1a.nsg13_lv_pmos[vgs])
let ca_pair_margin = abs(@n.xchip.xcharge.xm1a.nsg13_lv_pmos[vds]) - abs(@n.xchip.xcharge.xm1a.nsg13_lv_pmos[vdss])
let ca_tail_margin = abs(@n.xchip.xcharge.xm7.nsg13_lv_pmos[vds]) - abs(@n.xchip.xcharge.xm7.nsg13_lv_pmos[vdss])
echo "ca_pair_vgs_v = $&ca_pair_vgs"
echo "ca_pair_margin_v = $&ca_pair_margin"
echo "ca_tail_margin_v = $&ca_tail_margin"

* post-amplifier gain stage
foreach device xmpos xmneg xmtail xmload
  let margin = abs(@n.xchip.xpost.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xchip.xpost.{$device}.nsg13_lv_pmos[vdss])
  echo "pa_{$device}_margin_v = $&margin"
end
foreach device xmdiode xmmirror xmcas_diode xmcas_mirror xmdrive
  let margin = abs(@n.xchip.xpost.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xchip.xpost.{$device}.nsg13_lv_nmos[vdss])
  echo "pa_{$device}_margin_v = $&margin"
end
let pa_pair_vgs = abs(@n.xchip.xpost.xmneg.nsg13_lv_pmos[vgs])
let pa_pair_margin = abs(@n.xchip.xpost.xmneg.nsg13_lv_pmos[vds]) - abs(@n.xchip.xpost.xmneg.nsg13_lv_pmos[vdss])
let pa_tail_margin = abs(@n.xchip.xpost.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xchip.xpost.xmtail.nsg13_lv_pmos[vdss])
echo "pa_pair_vgs_v = $&pa_pair_vgs"
echo "pa_pair_margin_v = $&pa_pair_margin"
echo "pa_tail_margin_v = $&pa_tail_margin"

* post-amplifier inverting copy
foreach device xmpos_inv xmneg_inv xmtail_inv xmload_inv
  let margin = abs(@n.xchip.xpost.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xchip.xpost.{$device}.nsg13_lv_pmos[vdss])
  echo "inv_{$device}_margin_v = $&margin"
end
foreach device xmdiode_inv xmmirror_inv xmdrive_inv
  let margin = abs(@n.xchip.xpost.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xchip.xpost.{$device}.nsg13_lv_nmos[vdss])
  echo "inv_{$device}_margin_v = $&margin"
end
let inv_pair_vgs = abs(@n.xchip.xpost.xmneg_inv.nsg13_lv_pmos[vgs])
let inv_pair_margin = abs(@n.xchip.xpost.xmneg_inv.nsg13_lv_pmos[vds]) - abs(@n.xchip.xpost.xmneg_inv.nsg13_lv_pmos[vdss])
let inv_tail_margin = abs(@n.xchip.xpost.xmtail_inv.nsg13_lv_pmos[vds]) - abs(@n.xchip.xpost.xmtail_inv.nsg13_lv_pmos[vdss])
echo "inv_pair_vgs_v = $&inv_pair_vgs"
echo "inv_pair_margin_v = $&inv_pair_margin"
echo "inv_tail_margin_v = $&inv_tail_margin"

* low-pass follower
foreach device xm1 xm2 xmt xm7
  let margin = abs(@n.xchip.xfilter.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xchip.xfilter.{$device}.nsg13_lv_pmos[vdss])
  echo "lp_{$device}_margin_v = $&margin"
end
foreach device xm3 xm4 xm6
  let margin = abs(@n.xchip.xfilter.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xchip.xfilter.{$device}.nsg13_lv_nmos[vdss])
  echo "lp_{$device}_margin_v = $&margin"
end
let lp_pair_vgs = abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vgs])
let lp_pair_margin = abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vds]) - abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vdss])
let lp_tail_margin = abs(@n.xchip.xfilter.xmt.nsg13_lv_pmos[vds]) - abs(@n.xchip.xfilter.xmt.nsg13_lv_pmos[vdss])
echo "lp_pair_vgs_v = $&lp_pair_vgs"
echo "lp_pair_margin_v = $&lp_pair_margin"
echo "lp_tail_margin_v = $&lp_tail_margin"

* the follower once more with its input at vcm + 80 mV
* vcm moves for the whole channel, so only the follower's figures are read.
alter vvcm dc = 0.53
op
foreach device xm1 xm2 xmt xm7
  let margin = abs(@n.xchip.xfilter.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xchip.xfilter.{$device}.nsg13_lv_pmos[vdss])
  echo "lp_hi_{$device}_margin_v = $&margin"
end
foreach device xm3 xm4 xm6
  let margin = abs(@n.xchip.xfilter.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xchip.xfilter.{$device}.nsg13_lv_nmos[vdss])
  echo "lp_hi_{$device}_margin_v = $&margin"
end
let lp_hi_pair_vgs = abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vgs])
let lp_hi_pair_margin = abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vds]) - abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vdss])
let lp_hi_tail_margin = abs(@n.xchip.xfilter.xmt.nsg13_lv_pmos[vds]) - abs(@n.xchip.xfilter.xmt.nsg13_lv_pmos[vdss])
echo "lp_hi_pair_vgs_v = $&lp_hi_pair_vgs"
echo "lp_hi_pair_margin_v = $&lp_hi_pair_margin"
echo "lp_hi_tail_margin_v = $&lp_hi_tail_margin"

.endc
.end
