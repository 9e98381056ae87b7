gyro_readout transfer staircase
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out gyro_readout
Bcarrier fc 0 V={fcarrier}

* staircase in fF
* The first 25 us settle the low-pass from the operating point and are not
* measured. Each level then settles 20 us and is averaged over its last 5 us.
Vdelta delta 0 pwl(0 0 25u 0 25.1u -10 50u -10 50.1u -5 75u -5 75.1u 0 100u 0 100.1u 5 125u 5 125.1u 10 150u 10)

.control
save v(out) v(delta) v(fc)
op
let tstep = 0.01 / v(fc)
set step = $&tstep
tran $step 150u 0 $step
wrdata transfer.txt v(out) v(delta)
.endc
.end
