charge_amp noise referred to sense, clock coupling and offset, in its real load
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/post_amp.spice
.include $ROOT/cells/demodulator.spice
.include $ROOT/cells/lowpass.spice
Bcarrier fc 0 V={fcarrier}
Vdelta delta 0 0

* the charge amplifier with its loop closed, in the channel rebuilt around it
* Only its own devices, its bias and the bench's sources are read, at out
* and referred to sense, so the blocks after it only load it.
Xbias vdd 0 pbias nbias en bias
Xdut vdd 0 sense vcm ca_out ca_out pbias en charge_amp
Xpost vdd 0 ca_out vcm pa_out pa_out pa_inv pa_inv pbias en post_amp
Xdemod vdd 0 pa_out pa_inv clk dm_out en demodulator
Xfilter vdd 0 dm_out out out pbias en lowpass
Xwires 0 pbias ca_out pa_out pa_inv dm_out vcm clk sense en channel_wires

* current into sense, which refers every output density to the input
Iin 0 sense dc 0 ac 0

* Every run is taken at the carrier's odd harmonics up to the 99th, where
* the commutator folds the output noise, and at the ring frequency.
.control
op
let fc = v(fc)
let top = 99 * fc
let offset = 1e3 * (v(ca_out) - v(vcm))
let input_offset = 1e3 * (v(sense) - v(vcm))
set carrier = $&fc
set highest = $&top
set filetype = ascii
echo "ca_offset_mv = $&offset"
echo "ca_input_offset_mv = $&input_offset"

* transimpedance from sense to out
alter @Iin[acmag] = 1
ac lin 50 $carrier $highest
wrdata ca_transimpedance.txt v(ca_out)
ac lin 1 20k 20k
wrdata ca_transimpedance_ring.txt v(ca_out)
alter @Iin[acmag] = 0

* clock coupling into sense, per volt of clock
alter @Vclk[acmag] = 1
ac lin 50 $carrier $highest
wrdata ca_clock.txt v(ca_out)
alter @Vclk[acmag] = 0

* output density at out, written whole with every device's share
noise v(ca_out) Iin lin 50 $carrier $highest 1
setplot previous
write ca_noise.raw
noise v(ca_out) Iin lin 1 20k 20k 1
write ca_noise_ring.raw
.endc
.end
