gyro_readout block gains at the carrier, low-pass response and commutation instant
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out gyro_readout
Bcarrier fc 0 V={fcarrier}

* 1 fF imbalance, so each .ac output at the carrier is a gain per fF
Vdelta delta 0 1

* low-pass behind a closed transmission gate, with its own bias
* The gate's clock is held high, so the low-pass sees the on-resistance it
* sees in the channel, and the 50 ohm source stands in for the post-amplifier.
Vlp lp_src 0 dc 0.45 ac 0
Rlp lp_src lp_in 50
Xbias_lp vdd 0 lp_pbias lp_nbias bias
Xdemod_lp vdd 0 lp_in lp_in lp_clk lp_dm demodulator
Xfilter_lp vdd 0 lp_dm lp_out lp_out lp_pbias lowpass
Vclk_lp lp_clk 0 {vdd}
Clp_load lp_out 0 2p

.control
op
let fc = v(fc)
let tstep = 0.002 / fc
let tstop = 3 / fc
set carrier = $&fc
set step = $&tstep
set stop = $&tstop

ac lin 1 $carrier $carrier
wrdata carrier.txt v(xchip.ca_out) v(xchip.pa_out) v(xchip.pa_inv)

alter @Vlp[acmag] = 1
ac dec 20 100 1meg
wrdata lowpass.txt v(lp_out)

* three carrier periods are enough for the clock buffers
save v(clk) v(xchip.xdemod.clkd) v(xchip.xdemod.clkb)
tran $step $stop 0 $step
wrdata clock.txt v(clk) v(xchip.xdemod.clkd) v(xchip.xdemod.clkb)
.endc
.end
