* Beta-multiplier current reference with start-up
.subckt bias vdd vss pbias nbias

* PMOS mirror of the core
XMP1 nbias pcore vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=21.6u pd=21.6u
XMP2 pcore pcore vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=1.9p ad=1.9p ps=21.6u pd=21.6u

* NMOS pair, K = 4 by four repeated unit devices
* gm/Id near 15 at 10 uA, so the core sits at the input pairs' inversion level
XMN1 nbias nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMN2A pcore nbias rsrc vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMN2B pcore nbias rsrc vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMN2C pcore nbias rsrc vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMN2D pcore nbias rsrc vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* degeneration, I = n Vt ln(K) / R, so gm of the copies goes as 1/R
XRS rsrc vss vss rppd w=2u l=66u

* pbias output branch
* The OTA mirror gates hang tens of pF on pbias. A copy into its own diode
* keeps that load out of the core loop, which would otherwise settle in
* several microseconds. Three copies, not four, because their higher Vds
* adds about 25% to each, so the diode runs at the 10 uA unit's density.
XMO1 pbias nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMO2 pbias nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMO3 pbias nbias vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPO pbias pbias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 as=7.5p ad=7.5p ps=86u pd=86u

* start-up
* kick idles high through a weak pull-up and pushes current from pcore into
* nbias until the core conducts, then XMS3 pulls it low.
XMS1 pcore kick nbias vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 kick vss vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMS3 kick nbias vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
Xwire_pbias pbias vss cparasitic c=30f
Xwire_nbias nbias vss cparasitic c=10f
.ends bias
