gyro_readout bias start-up on a supply ramp
.param cpar=2p fcarrier=2meg
Vdd vdd 0 pwl(0 0 1u {vdd})
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out gyro_readout
Vdelta delta 0 0

* replica of the bias degeneration resistor
* Its current gives 1/R at this corner and temperature, so the core current
* reads in amperes. It must keep the geometry of XRS in the bias cell.
Xreplica replica 0 0 rppd w=2u l=57.5u
Vreplica replica 0 0.1

.control
save v(xchip.xbias.rsrc) i(vreplica) v(xchip.xbias.kick) v(vdd)
tran 2n 20u 0 2n
let siemens = -i(vreplica) / 0.1
wrdata startup.txt v(xchip.xbias.rsrc) siemens v(xchip.xbias.kick) v(vdd)
.endc
.end
