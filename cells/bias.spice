* Beta-multiplier current reference with start-up
.subckt bias vdd vss pbias nbias en

* PMOS mirror of the core
* L = 8u puts the mirror in strong inversion, where a threshold offset moves
* its current least. At 20u/4u it still added 0.9% of unit sigma.
XMP1 nbias pcore vdd vdd sg13_lv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMP2 pcore pcore vdd vdd sg13_lv_pmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* NMOS pair, K = 4 by four repeated unit devices
* The 25u/5u unit keeps W/L = 5, so gm/Id stays near 15 as in the OTA pairs.
* Its 125 um2 of gate holds the pair's share of the unit-current sigma to
* about 1.8% at ss_cold, against 7.6% with the earlier 5u/1u unit.
XMN1 nbias nbias vss vss sg13_lv_nmos w=25u l=5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMN2A pcore nbias rsrc vss sg13_lv_nmos w=25u l=5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMN2B pcore nbias rsrc vss sg13_lv_nmos w=25u l=5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMN2C pcore nbias rsrc vss sg13_lv_nmos w=25u l=5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMN2D pcore nbias rsrc vss sg13_lv_nmos w=25u l=5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* degeneration, I = n Vt ln(K) / R, so gm of the copies goes as 1/R
* l = 57.5u sets the unit at 9.1 uA per 10u of pbias width at tt, where it
* was before the resize.
XRS rsrc vss vss rppd w=2u l=57.5u

* pbias output branch
* The OTA mirror gates hang tens of pF on pbias. A copy into its own diode
* keeps that load out of the core loop, which would otherwise settle in
* several microseconds. The diode is six 10 uA units wide at L = 0.5u, the
* OTA mirrors' density, because its own offset reaches every OTA (1.0% of
* sigma here, 1.2% at four units). Five copies rather than six, because
* their higher Vds adds about 15% to each.
XMO1 pbias nbias vss vss sg13_lv_nmos w=25u l=5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMO2 pbias nbias vss vss sg13_lv_nmos w=25u l=5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMO3 pbias nbias vss vss sg13_lv_nmos w=25u l=5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMO4 pbias nbias vss vss sg13_lv_nmos w=25u l=5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMO5 pbias nbias vss vss sg13_lv_nmos w=25u l=5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u
XMPO pbias pbias vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u

* start-up
* kick idles high through a weak pull-up and pushes current from pcore into
* nbias until the core conducts, then XMS3 pulls it low. The long core
* devices leave nbias near 0.33 V at ss_cold, where a 4u XMS3 could not
* beat the pull-up, so XMS3 is 20u wide.
XMS1 inject kick nbias vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2 kick vss vdd vdd sg13_lv_pmos w=0.3u l=10u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMS3 kick nbias vss vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* injector switch
* The injector is opened in series while en is low. Clamping kick low instead
* would leave XMS2 conducting about 1 uA. Twice the injector's width, so
* the start-up current barely drops.
XMS_EN pcore en inject vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down
* With en low, pcore and pbias go to vdd and nbias to vss, so the core and
* every mirror that hangs on pbias carry no current.
XMEN_N en_bar en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN_P en_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOFF_PCORE pcore en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFF_PBIAS pbias en vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOFF_NBIAS nbias en_bar vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends bias
