post_amp noise at both outputs, OTA offsets and output resistance, in its real load
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/charge_amp.spice
.include $ROOT/cells/demodulator.spice
.include $ROOT/cells/lowpass.spice
Bcarrier fc 0 V={fcarrier}
Vdelta delta 0 0

* the post-amplifier with both loops closed, in the channel rebuilt around it
* Only its own devices are read, the gain stage's at out and the inverting
* copy's at out_inv, so the charge amplifier only drives it and the
* commutator only loads it.
Xbias vdd 0 pbias nbias en bias
Xcharge vdd 0 sense vcm ca_out ca_out pbias en charge_amp
Xdut vdd 0 ca_out vcm pa_out pa_out pa_inv pa_inv pbias en post_amp
Xdemod vdd 0 pa_out pa_inv clk dm_out en demodulator
Xfilter vdd 0 dm_out out out pbias en lowpass
Xwires 0 pbias ca_out pa_out pa_inv dm_out vcm clk sense en channel_wires

* probe of the output resistance at pa_out, open in every other run
Iprobe 0 pa_out dc 0 ac 0

* Densities at the carrier's odd harmonics up to the 99th, where the
* commutator folds them, and at the ring frequency, where the half sum of
* the two outputs reaches baseband as it is.
.control
op
let fc = v(fc)
let top = 99 * fc
let offset = 1e3 * (v(xdut.sum) - v(vcm))
let inverter_offset = 1e3 * (v(xdut.sum_inv) - v(vcm))
let output = 1e3 * (v(pa_out) - v(vcm))
let inverter_output = 1e3 * (v(pa_inv) - v(vcm))
set carrier = $&fc
set highest = $&top
set filetype = ascii
echo "pa_offset_mv = $&offset"
echo "inv_offset_mv = $&inverter_offset"
echo "pa_out_mv = $&output"
echo "pa_inv_mv = $&inverter_output"

noise v(pa_out) Vcarp lin 50 $carrier $highest 1
setplot previous
write pa_noise.raw
noise v(pa_out) Vcarp lin 1 20k 20k 1
write pa_noise_ring.raw
noise v(pa_inv) Vcarp lin 50 $carrier $highest 1
setplot previous
write inv_noise.raw
noise v(pa_inv) Vcarp lin 1 20k 20k 1
write inv_noise_ring.raw

alter @Iprobe[acmag] = 1
ac lin 1 20k 20k
let zout = abs(v(pa_out))
echo "post_amp_zout_ohm = $&zout"
.endc
.end
