gyro_readout bias start-up from the zero-current state
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout
Vdelta delta 0 0

* zero-current state
* The supply is already up. The operating point is solved with the core and
* pbias held off, and the transient releases them at t = 0, so only the
* start-up branch can lift the core. kick is left free to show that the
* pull-up holds it high in this state.
.ic v(xchip.nbias)=0 v(xchip.xbias.rsrc)=0 v(xchip.xbias.pcore)={vdd} v(xchip.pbias)={vdd}

* replica of the bias degeneration resistor
* Its current gives 1/R at this corner and temperature, so the core current
* reads in amperes. It must keep the geometry of XRS in the bias cell.
Xreplica replica 0 0 rppd w=2u l=57.5u
Vreplica replica 0 0.1

.control
save v(xchip.xbias.rsrc) i(vreplica) v(xchip.xbias.kick) v(vdd)
tran 2n 10u 0 2n
let siemens = -i(vreplica) / 0.1
wrdata startup.txt v(xchip.xbias.rsrc) siemens v(xchip.xbias.kick) v(vdd)
.endc
.end
