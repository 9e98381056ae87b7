gyro_readout transfer staircase
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout
Bcarrier fc 0 V={fcarrier}

* staircase in fF
* The first 25 us (settle) settle the low-pass from the operating point and are not
* measured. Each level then dwells 25 us (dwell) and is averaged over its last 5 us.
* The dwell is a parameter so that a run at twice the dwell can show that the
* figures no longer move (design notes, dwell check).
.param settle=25u dwell=25u
Vdelta delta 0 pwl(0 0 {settle} 0 {settle+0.1u} -10 {settle+dwell} -10 {settle+dwell+0.1u} -5
+ {settle+2*dwell} -5 {settle+2*dwell+0.1u} 0 {settle+3*dwell} 0 {settle+3*dwell+0.1u} 5
+ {settle+4*dwell} 5 {settle+4*dwell+0.1u} 10 {settle+5*dwell} 10)
Bstop tstop 0 V={settle+5*dwell}

.control
save v(out) v(delta) v(fc) v(tstop)
op
let tstep = 0.01 / v(fc)
set step = $&tstep
let tend = v(tstop)
set stop = $&tend
tran $step $stop 0 $step
wrdata transfer.txt v(out) v(delta)
.endc
.end
