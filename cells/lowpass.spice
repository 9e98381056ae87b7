* Sallen-Key low-pass, 100 kHz Butterworth, unity-gain follower
.subckt lowpass vdd vss in out fb pbias en

* input resistor, four segments
* R of 96.4k against C1 of 22.5 pF and C2 of 11.25 pF puts f0 at 100 kHz at
* tt. The two resistors set most of the low-pass noise at 20 kHz, which is why
* they are this low and the capacitors this large.
XR1A in r1a vss rppd w=1u l=93.5u
XR1B r1a r1b vss rppd w=1u l=93.5u
XR1C r1b r1c vss rppd w=1u l=93.5u
XR1D r1c mid vss rppd w=1u l=93.5u

* second resistor
XR2A mid r2a vss rppd w=1u l=93.5u
XR2B r2a r2b vss rppd w=1u l=93.5u
XR2C r2b r2c vss rppd w=1u l=93.5u
XR2D r2c inp vss rppd w=1u l=93.5u

* feedback capacitor, six units for Q 0.707
* The bottom plate goes to fb, which the follower drives.
XC1A mid fb cap_cmim w=50u l=50u
XC1B mid fb cap_cmim w=50u l=50u
XC1C mid fb cap_cmim w=50u l=50u
XC1D mid fb cap_cmim w=50u l=50u
XC1E mid fb cap_cmim w=50u l=50u
XC1F mid fb cap_cmim w=50u l=50u

* ground capacitor, three units
XC2A inp vss cap_cmim w=50u l=50u
XC2B inp vss cap_cmim w=50u l=50u
XC2C inp vss cap_cmim w=50u l=50u

* tail, 20 uA
XMT tail pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* input pair
* 540 um2 a side against 1/f noise at 20 kHz. W/L of 240 and the n-well on
* the common source keep the pair deep in weak inversion, so |Vgs| stays near
* 0.39 V at 0.53 V input at ss_cold and the tail keeps 50 mV of margin.
XM1 x1 fb tail tail sg13_lv_pmos w=360u l=1.5u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u
XM2 x2 inp tail tail sg13_lv_pmos w=360u l=1.5u ng=36 as=71.4p ad=68.4p ps=394.3u pd=373.7u

* mirror load
* long and square for matching, and with Vgs low enough for the pair's Vds at 0.37 V input
XM3 x1 x1 vss vss sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM4 x2 x1 vss vss sg13_lv_nmos w=6u l=6u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* second stage, 50 uA
* W of XM6 is set for zero systematic offset against the mirror
XM6 out x2 vss vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM7 out pbias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* Miller compensation
* Cc scales with the pair's gm to hold the crossover near 6 MHz. Rz of about
* 3.7k, well above 1/gm of XM6, moves the zero into the left half-plane.
XRZ x2 cz vss rppd w=1u l=14u
XCC cz out cap_cmim w=60u l=60u

* power-down
* The follower goes off with pbias, which the bias pulls to vdd. out is then
* held near vss, so a following converter sees a defined level. in is held
* too, because with both commutator gates open the filter's inner nodes would
* otherwise keep a third of their charge on C1 and C2 (0.15 V at tt).
XMEN_N en_bar en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN_P en_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCLAMP out en_bar vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long, for its leakage into the commutator output while on
XMCLAMP_IN in en_bar vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends lowpass
