gyro_readout sensitivity against pad parasitic
.param cpar=0.5p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout

* settling level, then -10 and +10 fF
Vdelta delta 0 pwl(0 0 25u 0 25.1u -10 50u -10 50.1u 10 75u 10)

.control
save v(out) v(delta)
alterparam cpar = 0.5p
reset
tran 5n 75u 0 5n
wrdata parasitic_low.txt v(out) v(delta)
alterparam cpar = 2p
reset
tran 5n 75u 0 5n
wrdata parasitic_high.txt v(out) v(delta)
.endc
.end
