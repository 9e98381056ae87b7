gyro_readout bias start-up on a supply ramp
.param cpar=2p fcarrier=2meg ramp=1u
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/charge_amp.spice
.include $ROOT/cells/post_amp.spice
.include $ROOT/cells/demodulator.spice
.include $ROOT/cells/lowpass.spice
* en is tied to the ramping supply, as on a chip that runs whenever it is powered
Xchip vdd 0 sense vcm clk out vdd gyro_readout
Vdelta delta 0 0

* replica of the bias degeneration resistor
* Its current gives 1/R at this corner and temperature, so the core current
* reads in amperes. It must keep the geometry of XRS in the bias cell.
Xreplica replica 0 0 rppd w=2u l=57.5u
Vreplica replica 0 0.1

* run length and step
* The run ends 19 us after the ramp. The step stays 2 ns on the standard ramp
* and opens to 5 ns, 100 points a carrier period, on a slow one.
Bstop tstop 0 V={ramp+19u}
Bstep tstep 0 V={min(5n, max(2n, ramp/500))}

.control
save v(xchip.xbias.rsrc) i(vreplica) v(xchip.xbias.kick) v(vdd) v(tstop) v(tstep)
op
let tend = v(tstop)
let tmax = v(tstep)
set stop = $&tend
set step = $&tmax
tran $step $stop 0 $step
let siemens = -i(vreplica) / 0.1
wrdata startup.txt v(xchip.xbias.rsrc) siemens v(xchip.xbias.kick) v(vdd)
.endc
.end
