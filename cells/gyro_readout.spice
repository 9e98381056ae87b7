* gyro_readout channel, top level
.subckt gyro_readout vdd vss sense vcm clk out en

Xbias vdd vss pbias nbias en bias
Xcharge vdd vss sense vcm ca_out ca_out pbias en charge_amp
Xpost vdd vss ca_out vcm pa_out pa_out pa_inv pa_inv pbias en post_amp
Xdemod vdd vss pa_out pa_inv clk dm_out en demodulator
Xfilter vdd vss dm_out out out pbias en lowpass
Xwires vss pbias ca_out pa_out pa_inv dm_out vcm clk sense en channel_wires
.ends gyro_readout

* inter-block wire loads
* A subcircuit of its own, so the loop benches that rebuild the channel
* around an opened loop load it exactly as here.
.subckt channel_wires vss pbias ca_out pa_out pa_inv dm_out vcm clk sense en
Xwire_pbias pbias vss cparasitic c=60f
Xwire_ca ca_out vss cparasitic c=20f
Xwire_pa pa_out vss cparasitic c=20f
Xwire_inv pa_inv vss cparasitic c=20f
Xwire_dm dm_out vss cparasitic c=20f
Xwire_vcm vcm vss cparasitic c=60f
* en reaches all five blocks, like pbias
Xwire_en en vss cparasitic c=60f

* clock into the summing node
* The commutator rectifies what clk couples into sense, 1.75 fF of offset
* per fF at tt, always of one sign. clk comes in beside the demodulator,
* never along sense, and crosses it once over a vss shield, so only fringe
* coupling is left. 0.05 fF is that fringe with a margin of about three.
Xwire_clk_sense clk sense cparasitic c=0.05f
.ends channel_wires
