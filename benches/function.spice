gyro_readout ring motion at 20 kHz
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout

* +-10 fF at the ring resonance after 25 us of settling
Vdelta delta 0 sin(0 10 20k 25u)

.control
save v(out)
tran 5n 125u 0 5n
wrdata function.txt v(out)
.endc
.end
