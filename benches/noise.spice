gyro_readout input-referred noise at the carrier
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out gyro_readout
Bcarrier fc 0 V={fcarrier}

* 1 fF imbalance, so the .ac output at the carrier is the gain per fF
Vdelta delta 0 1

* ngspice has no periodic noise analysis, so the density at the
* post-amplifier output at the carrier, referred through the .ac gain, is an
* estimate of what the demodulator folds to baseband.
.control
op
let fc = v(fc)
let tstep = 0.01 / fc
set carrier = $&fc
set step = $&tstep
ac lin 1 $carrier $carrier
wrdata noise_ac.txt v(xchip.pa_out)
noise v(xchip.pa_out) Vcarp lin 1 $carrier $carrier
setplot noise1
wrdata noise_density.txt onoise_spectrum
tran $step 8u 0 $step
wrdata noise_tran.txt v(xchip.pa_out) v(delta) v(fc)
.endc
.end
