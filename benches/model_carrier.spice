gyro_readout block gains at the carrier at two parasitics, and the commutation instant
.param cpar=2p cpar_low=0.5p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout
Bcarrier fc 0 V={fcarrier}
Bcpar cpar_nominal 0 V={cpar}
Bcpar_low cpar_low 0 V={cpar_low}

* 1 fF imbalance, so each .ac output at the carrier is a gain per fF
Vdelta delta 0 1

.control
op
let fc = v(fc)
let tstep = 0.002 / fc
let tstop = 3 / fc
let nominal = v(cpar_nominal)
let low = v(cpar_low)
set carrier = $&fc
set step = $&tstep
set stop = $&tstop
set parasitic = $&nominal
set parasitic_low = $&low

ac lin 1 $carrier $carrier
wrdata carrier.txt v(xchip.ca_out) v(xchip.pa_out) v(xchip.pa_inv)
alter Cpar = $parasitic_low
ac lin 1 $carrier $carrier
wrdata carrier_low.txt v(xchip.ca_out) v(xchip.pa_out) v(xchip.pa_inv)
alter Cpar = $parasitic

* three carrier periods are enough for the clock buffers
save v(clk) v(xchip.xdemod.gate_n_in) v(xchip.xdemod.gate_p_in) v(xchip.xdemod.gate_n_inv) v(xchip.xdemod.gate_p_inv)
tran $step $stop 0 $step
wrdata clock.txt v(clk) v(xchip.xdemod.gate_n_in) v(xchip.xdemod.gate_p_in) v(xchip.xdemod.gate_n_inv) v(xchip.xdemod.gate_p_inv)
.endc
.end
