* Sallen-Key low-pass, 100 kHz Butterworth, unity-gain follower
.subckt lowpass vdd vss in out fb pbias

* input resistor, four segments
* R 283k with C of 3.76 pF units puts f0 at 100 kHz at tt
XR1A in r1a vss rppd w=1u l=275u
XR1B r1a r1b vss rppd w=1u l=275u
XR1C r1b r1c vss rppd w=1u l=275u
XR1D r1c mid vss rppd w=1u l=275u

* second resistor
XR2A mid r2a vss rppd w=1u l=275u
XR2B r2a r2b vss rppd w=1u l=275u
XR2C r2b r2c vss rppd w=1u l=275u
XR2D r2c inp vss rppd w=1u l=275u

* feedback capacitor, two units for Q 0.707
* The bottom plate goes to fb, which the follower drives.
XC1A mid fb cap_cmim w=50u l=50u
XC1B mid fb cap_cmim w=50u l=50u

* ground capacitor, one unit
XC2 inp vss cap_cmim w=50u l=50u

* tail, 10 uA
XMT tail pbias vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* input pair
* Deep weak inversion with the n-well on the common source keeps |Vgs| near
* 0.42 V at 0.53 V input at ss_cold, which leaves the tail 0.12 V or more.
XM1 x1 fb tail tail sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XM2 x2 inp tail tail sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* mirror load
* long and square for matching, and with Vgs low enough for the pair's Vds at 0.37 V input
XM3 x1 x1 vss vss sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM4 x2 x1 vss vss sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* second stage, 50 uA
* W of XM6 is set for zero systematic offset against the mirror
XM6 out x2 vss vss sg13_lv_nmos w=14u l=1u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
XM7 out pbias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* Miller compensation
* Rz of about 3.7k, well above 1/gm of XM6, moves the zero into the left half-plane
XRZ x2 cz vss rppd w=1u l=14u
XCC cz out cap_cmim w=40u l=40u

* wire loads
Xwire_mid mid vss cparasitic c=20f
Xwire_inp inp vss cparasitic c=20f
Xwire_fb fb vss cparasitic c=20f
Xwire_out out vss cparasitic c=20f
Xwire_tail tail vss cparasitic c=10f
.ends lowpass
