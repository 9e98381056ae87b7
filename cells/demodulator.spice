* Transmission-gate commutator
.subckt demodulator vdd vss in in_inv clk out

* gate drives
* clkd lags clkb by one inverter, about 150 ps, so the NMOS switches break
* before they make and only the PMOS halves overlap briefly.
XMN_INV1 clkb clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_INV1 clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN_INV2 clkd clkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_INV2 clkd clkb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* in to out while clk is high
* L 1u because a short NMOS sits at threshold at 0.6 V at ss_cold
* W 16u keeps Ron at 1.1k (0.4% of the 283k input resistor) there
XMN_A in clkd out vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMP_A in clkb out vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* in_inv to out while clk is low
XMN_B in_inv clkb out vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMP_B in_inv clkd out vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* wire loads
Xwire_clkb clkb vss cparasitic c=10f
Xwire_clkd clkd vss cparasitic c=10f
Xwire_out out vss cparasitic c=10f
.ends demodulator
