Sallen-Key follower loop gain

.param fcarrier=2meg cpar=2p

Vdd vdd 0 {vdd}
.include $ROOT/benches/sensor.spice

* no charge amplifier here, so the sense node is held at vcm
Vdelta delta 0 0
Vsense sense 0 0.45

Xbias vdd 0 pbias nbias bias
Xdm vdd 0 vcm vcm clk dm_out demodulator
Xlp vdd 0 dm_out out fb pbias lowpass

* injection pair
Vinj fb out dc 0 ac 0
Iinj 0 fb dc 0 ac 0

.control
save vdd out fb xlp.inp xlp.tail vinj#branch

* follower headroom at the top of the output range
alter vvcm dc = 0.53
op
let pair_vgs = v(xlp.tail) - v(xlp.inp)
let tail_vds = v(vdd) - v(xlp.tail)
echo "pair_vgs_v = $&pair_vgs"
echo "tail_vds_v = $&tail_vds"
alter vvcm dc = 0.45

alter @Vinj[acmag] = 1
ac dec 50 10k 5g
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec 50 10k 5g
let vid = ac1.v(fb) - ac1.v(xlp.inp)
wrdata loop.txt ac1.v(out) ac1.v(fb) vid ac2.i(Vinj)
.endc
.end
