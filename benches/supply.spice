gyro_readout supply current
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout
Vdelta delta 0 0

.control
save i(vdd)
tran 5n 10u 0 5n
meas tran idd_avg avg i(vdd) from=5u to=10u
let idd_ma = -1e3 * idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
