Headroom of every OTA input pair and tail in the channel at rest
* The channel sits at its operating point with no imbalance. For each OTA the
* deck prints the PMOS pair's |Vgs| and the saturation margin |Vds| - |Vdsat|
* of the pair and of its tail source. A margin below zero means a device has
* left saturation. The low-pass follower is checked once more with vcm at
* 0.53 V, the top of the range that the demodulated signal reaches (the
* design review's follower case). Run at ss_cold, outside the sign-off rows.
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout
Vdelta delta 0 0

.control
op
* charge amplifier: pair xm1a, tail xm7
let ca_pair_vgs = abs(@n.xchip.xcharge.xm1a.nsg13_lv_pmos[vgs])
let ca_pair_margin = abs(@n.xchip.xcharge.xm1a.nsg13_lv_pmos[vds]) - abs(@n.xchip.xcharge.xm1a.nsg13_lv_pmos[vdss])
let ca_tail_margin = abs(@n.xchip.xcharge.xm7.nsg13_lv_pmos[vds]) - abs(@n.xchip.xcharge.xm7.nsg13_lv_pmos[vdss])
echo "ca_pair_vgs_v = $&ca_pair_vgs"
echo "ca_pair_margin_v = $&ca_pair_margin"
echo "ca_tail_margin_v = $&ca_tail_margin"
* post-amplifier gain OTA: pair xmneg, tail xmtail
let pa_pair_vgs = abs(@n.xchip.xpost.xmneg.nsg13_lv_pmos[vgs])
let pa_pair_margin = abs(@n.xchip.xpost.xmneg.nsg13_lv_pmos[vds]) - abs(@n.xchip.xpost.xmneg.nsg13_lv_pmos[vdss])
let pa_tail_margin = abs(@n.xchip.xpost.xmtail.nsg13_lv_pmos[vds]) - abs(@n.xchip.xpost.xmtail.nsg13_lv_pmos[vdss])
echo "pa_pair_vgs_v = $&pa_pair_vgs"
echo "pa_pair_margin_v = $&pa_pair_margin"
echo "pa_tail_margin_v = $&pa_tail_margin"
* post-amplifier inverter OTA: pair xmneg_inv, tail xmtail_inv
let inv_pair_vgs = abs(@n.xchip.xpost.xmneg_inv.nsg13_lv_pmos[vgs])
let inv_pair_margin = abs(@n.xchip.xpost.xmneg_inv.nsg13_lv_pmos[vds]) - abs(@n.xchip.xpost.xmneg_inv.nsg13_lv_pmos[vdss])
let inv_tail_margin = abs(@n.xchip.xpost.xmtail_inv.nsg13_lv_pmos[vds]) - abs(@n.xchip.xpost.xmtail_inv.nsg13_lv_pmos[vdss])
echo "inv_pair_vgs_v = $&inv_pair_vgs"
echo "inv_pair_margin_v = $&inv_pair_margin"
echo "inv_tail_margin_v = $&inv_tail_margin"
* low-pass follower: pair xm2, tail xmt
let lp_pair_vgs = abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vgs])
let lp_pair_margin = abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vds]) - abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vdss])
let lp_tail_margin = abs(@n.xchip.xfilter.xmt.nsg13_lv_pmos[vds]) - abs(@n.xchip.xfilter.xmt.nsg13_lv_pmos[vdss])
echo "lp_pair_vgs_v = $&lp_pair_vgs"
echo "lp_pair_margin_v = $&lp_pair_margin"
echo "lp_tail_margin_v = $&lp_tail_margin"

* the follower once more with its input at vcm + 80 mV; vcm moves for the
* whole channel, so only the follower's figures are printed
alter vvcm dc = 0.53
op
let lp_hi_pair_vgs = abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vgs])
let lp_hi_pair_margin = abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vds]) - abs(@n.xchip.xfilter.xm2.nsg13_lv_pmos[vdss])
let lp_hi_tail_margin = abs(@n.xchip.xfilter.xmt.nsg13_lv_pmos[vds]) - abs(@n.xchip.xfilter.xmt.nsg13_lv_pmos[vdss])
echo "lp_hi_pair_vgs_v = $&lp_hi_pair_vgs"
echo "lp_hi_pair_margin_v = $&lp_hi_pair_margin"
echo "lp_hi_tail_margin_v = $&lp_hi_tail_margin"
.endc
.end
