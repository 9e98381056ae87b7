Drain noise of single sg13_lv devices, for the error budget's kit figures

* one PMOS and one NMOS, each copied from a diode at about gm/Id 13
Vsp sp 0 {vdd}
Ibp gp 0 20u
XDP gp gp sp sp sg13_lv_pmos w=40u l=0.5u as=8p ad=8p ps=41u pd=41u
XMP dp gp sp sp sg13_lv_pmos w=40u l=0.5u as=8p ad=8p ps=41u pd=41u
Vdp dp_bias 0 0.5
Rdp dp_bias dp 1 noisy=0

Ibn 0 gn 20u
XDN gn gn 0 0 sg13_lv_nmos w=10u l=1u as=3p ad=3p ps=11u pd=11u
XMN dn gn 0 0 sg13_lv_nmos w=10u l=1u as=3p ad=3p ps=11u pd=11u
Vdn dn_bias 0 0.7
Rdn dn_bias dn 1 noisy=0

* the gates hold still in .noise, so only the copies' own noise is seen
Cgp gp sp 1
Cgn gn 0 1
Vin in 0 dc 0 ac 1
Rin in gp 1e12 noisy=0

Btemp kelvin 0 V = temper + 273.15

* S = 4kT gamma gm and K / (W L f) at the gate, both read at 2 MHz
* Values made with let in one plot are gone in the next, so they travel as variables.
.control
op
let gm_p = @n.xmp.nsg13_lv_pmos[gm]
let gm_n = @n.xmn.nsg13_lv_nmos[gm]
let kt4 = 4 * 1.380649e-23 * v(kelvin)
set gmp = $&gm_p
set gmn = $&gm_n
set kt = $&kt4

noise v(dp) Vin lin 1 2meg 2meg 1
let gamma_pmos = onoise_n.xmp.nsg13_lv_pmos_idid^2 / ($kt * $gmp)
let flicker_pmos_v2m2 = onoise_n.xmp.nsg13_lv_pmos_flicker^2 / $gmp^2 * 40e-6 * 0.5e-6 * 2e6
echo "gamma_pmos = $&gamma_pmos"
echo "flicker_pmos_v2m2 = $&flicker_pmos_v2m2"

noise v(dn) Vin lin 1 2meg 2meg 1
let gamma_nmos = onoise_n.xmn.nsg13_lv_nmos_idid^2 / ($kt * $gmn)
let flicker_nmos_v2m2 = onoise_n.xmn.nsg13_lv_nmos_flicker^2 / $gmn^2 * 10e-6 * 1e-6 * 2e6
echo "gamma_nmos = $&gamma_nmos"
echo "flicker_nmos_v2m2 = $&flicker_nmos_v2m2"
.endc
.end
