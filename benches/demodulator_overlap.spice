Demodulator gate-drive timing at both clock edges
.param fcarrier=2meg
Vdd vdd 0 {vdd}
.include $ROOT/cells/bias.spice
.include $ROOT/cells/demodulator.spice
.include $ROOT/cells/lowpass.spice
Vdd_demod vdd_demod 0 {vdd}

* clock as the channel benches give it
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {0.5/fcarrier-1n} {1/fcarrier})
Rclk clk_src clk 50

* power-down input, held high
Ven en_src 0 {vdd}
Ren en_src en 50

* both inputs at vcm behind about the post-amplifier's output resistance
Vin hold 0 0.45
Rin hold in 60
Rin_inv hold in_inv 60

* the low-pass as load, on its own bias
Xbias vdd 0 pbias nbias en bias
Xdut vdd_demod 0 in in_inv clk dm_out en demodulator
Xfilter vdd 0 dm_out out out pbias en lowpass
Xwire_dm dm_out 0 cparasitic c=20f
Cload out 0 2p
Bcarrier fc 0 V={fcarrier}

* Two and three quarter periods: the first is left out while the buffers leave
* their operating point.
.control
op
let fc = v(fc)
let tstop = 2.75 / fc
set stop = $&tstop
save v(clk) v(xdut.gate_n_in) v(xdut.gate_p_in) v(xdut.gate_n_inv) v(xdut.gate_p_inv) i(Vdd_demod)
tran 10p $stop 0 100p
wrdata overlap.txt v(clk) v(xdut.gate_n_in) v(xdut.gate_p_in) v(xdut.gate_n_inv) v(xdut.gate_p_inv) i(Vdd_demod)
.endc
.end
