gyro_readout carrier gains at two parasitics, which the model is compared with
.param cpar=2p cpar_low=0.5p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout
Bcarrier fc 0 V={fcarrier}
Bcpar_low cpar_low 0 V={cpar_low}

* 1 fF imbalance, so each .ac output at the carrier is a gain per fF
Vdelta delta 0 1

.control
op
let fc = v(fc)
let low = v(cpar_low)
set carrier = $&fc
set parasitic_low = $&low

ac lin 1 $carrier $carrier
wrdata carrier.txt v(xchip.ca_out) v(xchip.pa_out) v(xchip.pa_inv)
alter Cpar = $parasitic_low
ac lin 1 $carrier $carrier
wrdata carrier_low.txt v(xchip.ca_out) v(xchip.pa_out) v(xchip.pa_inv)
.endc
.end
