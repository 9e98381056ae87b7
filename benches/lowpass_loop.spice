lowpass follower loop gain in the channel
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/charge_amp.spice
.include $ROOT/cells/post_amp.spice
.include $ROOT/cells/demodulator.spice
.include $ROOT/cells/lowpass.spice
Vdelta delta 0 0

* the channel with the follower loop opened between out and fb
Xbias vdd 0 pbias nbias en bias
Xcharge vdd 0 sense vcm ca_out ca_out pbias en charge_amp
Xpost vdd 0 ca_out vcm pa_out pa_out pa_inv pa_inv pbias en post_amp
Xdemod vdd 0 pa_out pa_inv clk dm_out en demodulator
Xdut vdd 0 dm_out out lp_fb pbias en lowpass
Xwires 0 pbias ca_out pa_out pa_inv dm_out vcm clk sense en channel_wires

* injection pair
Vinj lp_fb out dc 0 ac 0
Iinj 0 lp_fb dc 0 ac 0

* The sweep starts at 10 Hz because the follower's OTA has its dominant
* pole near 4 kHz, and dc_gain_db needs a flat first decade.
.control
save out lp_fb xdut.inp Vinj#branch

alter @Vinj[acmag] = 1
ac dec 50 10 5g
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 50 10 5g
let vid = ac1.v(lp_fb) - ac1.v(xdut.inp)
wrdata loop.txt ac1.v(out) ac1.v(lp_fb) vid ac2.i(Vinj)
.endc
.end
