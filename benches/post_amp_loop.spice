Post-amplifier loop gains, gain -10 stage and unity inverter

Vdd vdd 0 {vdd}

* common mode, and the charge amplifier output at rest
Vvcm vcm_source 0 0.45
Rvcm vcm_source vcm 50
Rin_source vcm in 50

Xbias vdd 0 pbias nbias bias
Xdut vdd 0 in vcm out fb out_inv fb_inv pbias post_amp

* demodulator switch and Sallen-Key input resistor, until those cells exist
XRload out vcm 0 rppd w=1u l=778.2u
Cload out 0 0.3p
XRload_inv out_inv vcm 0 rppd w=1u l=778.2u
Cload_inv out_inv 0 0.3p

* injection pairs
Vinj fb out dc 0 ac 0
Iinj 0 fb dc 0 ac 0
Vinj_inv fb_inv out_inv dc 0 ac 0
Iinj_inv 0 fb_inv dc 0 ac 0

.save v(out) v(fb) v(vcm) v(xdut.sum) v(out_inv) v(fb_inv) v(xdut.sum_inv) i(Vinj) i(Vinj_inv)

.control
alter @Vinj[acmag] = 1
ac dec 50 10k 5g
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 50 10k 5g
alter @Iinj[acmag] = 0
alter @Vinj_inv[acmag] = 1
ac dec 50 10k 5g
alter @Vinj_inv[acmag] = 0
alter @Iinj_inv[acmag] = 1
ac dec 50 10k 5g

let vid = ac1.v(xdut.sum) - ac1.v(vcm)
wrdata loop.txt ac1.v(out) ac1.v(fb) vid ac2.i(Vinj)
let vid_inv = ac3.v(xdut.sum_inv) - ac3.v(vcm)
wrdata inverter_loop.txt ac3.v(out_inv) ac3.v(fb_inv) vid_inv ac4.i(Vinj_inv)
.endc

.end
