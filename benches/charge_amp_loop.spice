charge_amp loop gain and OTA gain-bandwidth in the channel
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/post_amp.spice
.include $ROOT/cells/demodulator.spice
.include $ROOT/cells/lowpass.spice
Vdelta delta 0 0

* the channel with the charge-amplifier loop opened between out and fb
* Its load, the post-amplifier input resistor, hangs on the fb side.
Xbias vdd 0 pbias nbias en bias
Xdut vdd 0 sense vcm ca_out ca_fb pbias en charge_amp
Xpost vdd 0 ca_fb vcm pa_out pa_out pa_inv pa_inv pbias en post_amp
Xdemod vdd 0 pa_out pa_inv clk dm_out en demodulator
Xfilter vdd 0 dm_out out out pbias en lowpass
Xwires 0 pbias ca_fb pa_out pa_inv dm_out vcm clk sense en channel_wires

* injection between out and fb
Vinj ca_fb ca_out dc 0 ac 0
Iinj 0 ca_fb dc 0 ac 0

* The sweep starts at 100 Hz because the OTA gain still falls 0.7 dB
* between 10 and 100 kHz, and dc_gain_db needs a flat first decade.
.control
save ca_out ca_fb sense vcm Vinj#branch
alter @Vinj[acmag] = 1
ac dec 50 100 5g
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 50 100 5g
let vid = ac1.v(sense) - ac1.v(vcm)
wrdata loop.txt ac1.v(ca_out) ac1.v(ca_fb) vid ac2.i(Vinj)
wrdata node.txt ac1.v(sense) ac1.v(ca_fb)
.endc
.end
