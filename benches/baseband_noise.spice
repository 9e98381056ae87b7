commutator and low-pass with inputs held at vcm: noise at 20 kHz, offsets, gain and gate timing
.param cpar=2p fcarrier=2meg hold_ohm=43
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/demodulator.spice
.include $ROOT/cells/lowpass.spice
Bcarrier fc 0 V={fcarrier}
Vdelta delta 0 0

* The sensor include brings sense, which no block holds here, so it is
* tied to vcm to keep the node from floating.
Rsense sense vcm 1g noisy=0

* commutator and low-pass alone, after the chopping
* Both inputs sit at vcm behind the post-amplifier's output resistance
* (hold_ohm), drawn noiseless so that nothing the commutator chops is
* counted. The bias is a copy of its own for the same reason.
Vhold hold 0 dc 0.45 ac 0
Rhold hold bb_in {hold_ohm} noisy=0
Rhold_inv hold bb_in_inv {hold_ohm} noisy=0
Xbias_bb vdd 0 bb_pbias bb_nbias en bias
Xdemod_bb vdd 0 bb_in bb_in_inv clk bb_dm en demodulator
Xfilter_bb vdd 0 bb_dm out out bb_pbias en lowpass

.control
op
let fc = v(fc)
let tstep = 0.002 / fc
let tstop = 6 / fc
let supply = v(vdd)
let follower = 1e3 * (v(out) - v(bb_dm))
set carrier = $&fc
set step = $&tstep
set stop = $&tstop
set clk_high = $&supply
set filetype = ascii
echo "lowpass_offset_mv = $&follower"

* low-pass gain at the ring frequency and near DC
alter @Vhold[acmag] = 1
ac lin 1 20k 20k
wrdata baseband_gain.txt v(out)
ac lin 1 100 100
wrdata baseband_dc.txt v(out)
alter @Vhold[acmag] = 0

* noise with the clock held high, then low
alter Vclk dc = $clk_high
noise v(out) Vhold lin 1 20k 20k 1
write baseband_noise_high.raw
alter Vclk dc = 0
noise v(out) Vhold lin 1 20k 20k 1
write baseband_noise_low.raw

* gate drives and charge injection with the clock running, six carrier
* periods from the operating point, where the low-pass already sits at vcm
* The clock's DC value is back at the pulse's first level by now.
save v(fc) v(clk) v(bb_dm) v(hold) v(xdemod_bb.gate_n_in) v(xdemod_bb.gate_p_in) v(xdemod_bb.gate_n_inv) v(xdemod_bb.gate_p_inv)
tran $step $stop 0 $step
wrdata clock.txt v(clk) v(xdemod_bb.gate_n_in) v(xdemod_bb.gate_p_in) v(xdemod_bb.gate_n_inv) v(xdemod_bb.gate_p_inv)
wrdata injection.txt v(bb_dm) v(hold) v(fc)
.endc
.end
