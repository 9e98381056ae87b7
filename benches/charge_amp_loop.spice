charge_amp loop gain and OTA gain-bandwidth with the real load
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
Vdelta delta 0 0

Xbias vdd 0 pbias nbias bias
Xdut vdd 0 sense vcm ca_out ca_fb pbias charge_amp

* post_amp input stand-in, 10 kOhm into its virtual ground and a wire
* Its own 0.45 V source keeps the signal current out of vcm, as the real
* virtual ground does.
XRload ca_fb pa_vg 0 rppd w=1u l=38.5u
Rvg pa_vg pa_vcm 100
Vpa_vcm pa_vcm 0 0.45
Cwire ca_fb 0 0.2p

* sensor.spice loads the channel output node, which has no driver here
Rout out 0 1meg

* injection between out and fb
Vinj ca_fb ca_out dc 0 ac 0
Iinj 0 ca_fb dc 0 ac 0

.control
save ca_out ca_fb sense vcm Vinj#branch
alter @Vinj[acmag] = 1
ac dec 50 10k 5g
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 50 10k 5g
let vid = ac1.v(sense) - ac1.v(vcm)
wrdata loop.txt ac1.v(ca_out) ac1.v(ca_fb) vid ac2.i(Vinj)
.endc
.end
