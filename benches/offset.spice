gyro_readout output offset
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout

* 0 fF for 25 us, then +10 fF for the sample's own sensitivity
Vdelta delta 0 pwl(0 0 25u 0 25.1u 10 45u 10)

.control
save v(out) v(delta)
tran 5n 45u 0 5n
wrdata offset.txt v(out) v(delta)
.endc
.end
