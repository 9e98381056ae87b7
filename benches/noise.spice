gyro_readout input-referred noise, demodulated estimate from .noise
.param cpar=2p fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice
.include $ROOT/cells/gyro_readout.spice
Xchip vdd 0 sense vcm clk out en gyro_readout
Bcarrier fc 0 V={fcarrier}

* 1 fF imbalance, so the .ac output at the carrier is the gain per fF
Vdelta delta 0 1

* halves of the commutator input
* The commutator output is sq (pa_out - pa_inv)/2 + (pa_out + pa_inv)/2 for a
* square wave sq of +-1, so the half difference is chopped and the half sum
* reaches baseband as it is. The inverting copy's own noise is in both.
Bchopped chopped 0 V = 0.5 * (v(xchip.pa_out) - v(xchip.pa_inv))
Bstraight straight 0 V = 0.5 * (v(xchip.pa_out) + v(xchip.pa_inv))

* commutator and low-pass alone, for the noise they add at baseband
* Their inputs sit at vcm behind the post-amplifier's output resistance,
* measured below and drawn with noiseless resistors, so that nothing ahead
* of the commutator, which it chops away, is counted here. They have their
* own bias cell for the same reason.
Vhold hold 0 dc 0.45 ac 0
Rhold hold bb_in 1 noisy=0
Rhold_inv hold bb_in_inv 1 noisy=0
Vclk_hold bb_clk 0 0
Xbias_bb vdd 0 bb_pbias bb_nbias en bias
Xdemod_bb vdd 0 bb_in bb_in_inv bb_clk bb_dm en demodulator
Xfilter_bb vdd 0 bb_dm bb_out bb_out bb_pbias en lowpass
Cload_bb bb_out 0 2p

* probe of the post-amplifier's output resistance, open in every other run
Iprobe 0 xchip.pa_out dc 0 ac 0

* ngspice has no periodic noise analysis. The density of the chopped half
* at the carrier and its odd harmonics, referred through the .ac gain, is an
* estimate of what the commutator folds to baseband. Each noise run is
* written whole, with every device's share, for the table by contributor.
.control
op
let fc = v(fc)
let tstep = 0.01 / fc
let top = 99 * fc
let supply = v(vdd)
set carrier = $&fc
set step = $&tstep
set highest = $&top
set clk_high = $&supply
set filetype = ascii

ac lin 1 $carrier $carrier
wrdata noise_ac.txt v(chopped)
noise v(chopped) Vcarp lin 50 $carrier $highest 1
setplot previous
write noise_chopped.raw
noise v(straight) Vcarp lin 1 20k 20k 1
write noise_straight.raw

alter @Iprobe[acmag] = 1
ac lin 1 20k 20k
let zout = abs(v(xchip.pa_out))
alter @Iprobe[acmag] = 0
echo "post_amp_zout_ohm = $&zout"
alter Rhold = $&zout
alter Rhold_inv = $&zout
alter @Vhold[acmag] = 1
ac lin 1 20k 20k
wrdata noise_baseband_gain.txt v(bb_out)
ac lin 1 100 100
wrdata noise_baseband_dc.txt v(bb_out)
alter @Vhold[acmag] = 0
alter Vclk_hold dc = $clk_high
noise v(bb_out) Vhold lin 1 20k 20k 1
write noise_baseband_high.raw
alter Vclk_hold dc = 0
noise v(bb_out) Vhold lin 1 20k 20k 1
write noise_baseband_low.raw

* The clock's coupling into sense makes a carrier tone of its own, so the
* transient gain is taken against a run without the imbalance.
tran $step 8u 0 $step
wrdata noise_tran.txt v(chopped) v(delta) v(fc)
alter Vdelta dc = 0
tran $step 8u 0 $step
wrdata noise_tran_zero.txt v(chopped) v(delta) v(fc)

* wide spectrum at the post-amplifier output, for the datasheet's curve
* A sweep of many points leaves its integrated plot current, so step back to the spectrum.
noise v(xchip.pa_out) Vcarp dec 20 100k 500meg
setplot previous
wrdata noise_wide.txt onoise_spectrum
.endc
.end
