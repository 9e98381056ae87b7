post_amp loop gains, gain -10 stage and unity inverter, in the channel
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

* the channel with both post-amplifier loops opened
* The clock rests low at the operating point, so out_inv drives the low-pass
* and out sees the open gate's capacitance.
Xbias vdd 0 pbias nbias en bias
Xcharge vdd 0 sense vcm ca_out ca_out pbias en charge_amp
Xdut vdd 0 ca_out vcm pa_out pa_fb pa_inv pa_inv_fb pbias en post_amp
Xdemod vdd 0 pa_fb pa_inv_fb clk dm_out en demodulator
Xfilter vdd 0 dm_out out out pbias en lowpass
Xwires 0 pbias ca_out pa_fb pa_inv_fb dm_out vcm clk sense en channel_wires

* injection pairs
Vinj pa_fb pa_out dc 0 ac 0
Iinj 0 pa_fb dc 0 ac 0
Vinj_inv pa_inv_fb pa_inv dc 0 ac 0
Iinj_inv 0 pa_inv_fb dc 0 ac 0

* current into the gain stage's input, which drives its summing node from
* the input side for the model's network ratio
Iin 0 ca_out dc 0 ac 0

* The sweep starts at 100 Hz because the inverter's OTA gain falls 1 dB
* between 10 and 100 kHz, and dc_gain_db needs a flat first decade.
.control
save ca_out pa_out pa_fb pa_inv pa_inv_fb vcm xdut.sum xdut.sum_inv Vinj#branch Vinj_inv#branch
alter @Vinj[acmag] = 1
ac dec 50 100 5g
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 50 100 5g
alter @Iinj[acmag] = 0
alter @Vinj_inv[acmag] = 1
ac dec 50 100 5g
alter @Vinj_inv[acmag] = 0
alter @Iinj_inv[acmag] = 1
ac dec 50 100 5g
alter @Iinj_inv[acmag] = 0
alter @Iin[acmag] = 1
ac dec 50 100 5g

let vid = ac1.v(xdut.sum) - ac1.v(vcm)
wrdata loop.txt ac1.v(pa_out) ac1.v(pa_fb) vid ac2.i(Vinj)
let vid_inv = ac3.v(xdut.sum_inv) - ac3.v(vcm)
wrdata inverter_loop.txt ac3.v(pa_inv) ac3.v(pa_inv_fb) vid_inv ac4.i(Vinj_inv)

* each summing node driven from its feedback side, then from its input side
wrdata network.txt ac1.v(ca_out) ac1.v(xdut.sum) ac1.v(pa_fb) ac5.v(ca_out) ac5.v(xdut.sum) ac5.v(pa_fb)
wrdata inverter_network.txt ac3.v(pa_fb) ac3.v(xdut.sum_inv) ac3.v(pa_inv_fb) ac2.v(pa_fb) ac2.v(xdut.sum_inv) ac2.v(pa_inv_fb)
.endc
.end
