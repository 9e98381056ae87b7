Demodulator on-resistance against input level

Vdd vdd 0 {vdd}
.include $ROOT/cells/demodulator.spice
Vclk clk 0 {vdd}
Vin in 0 0.45
Vin_inv in_inv 0 0.45
Iforce 0 out 1u

Xdm vdd 0 in in_inv clk out vdd demodulator

.control
save in out
dc Vin 0.3 0.6 0.05
let ron = (v(out) - v(in)) / 1u
let ron_max = vecmax(ron)

* the Sallen-Key input resistor, 96.4k at tt
let ron_ratio = 100 * ron_max / 96.4e3
echo "ron_max_ohm = $&ron_max"
echo "ron_ratio_pct = $&ron_ratio"
.endc
.end
