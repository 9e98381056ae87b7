* Charge amplifier, two-stage Miller OTA with CI and R from fb to sense
.subckt charge_amp vdd vss sense vcm out fb pbias

* input pair, placed XM1A XM2A XM2B XM1B
* gm/Id near 20 and the n-well on the common source hold |Vgs| at 0.46 V at
* ss_cold. L=0.3u keeps the gate near 0.5 pF a side. PMOS fingers stay at
* 10u or less, because the model's threshold climbs on wider fingers.
XM1A mirror sense tail tail sg13_lv_pmos w=200u l=0.3u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
XM2A stage1 vcm tail tail sg13_lv_pmos w=200u l=0.3u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
XM2B stage1 vcm tail tail sg13_lv_pmos w=200u l=0.3u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
XM1B mirror sense tail tail sg13_lv_pmos w=200u l=0.3u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u

* mirror load
* gm/Id near 7 keeps its noise under the pair's, and Vgs of 0.56 V at
* ff_hot still leaves the pair 0.2 V
XM3 mirror mirror vss vss sg13_lv_nmos w=20u l=1.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM4 stage1 mirror vss vss sg13_lv_nmos w=20u l=1.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* tail, 40x the reference
XM7 tail tail_gate vdd vdd sg13_lv_pmos w=400u l=0.5u ng=80 as=77.5p ad=76p ps=441u pd=430.4u

* pbias filters, about 80 kHz
* Tail noise reaches sense through the pair, and pbias itself carries about
* 40 nV/rtHz at the carrier, so both mirror gates are filtered. The load gate
* gets its own filter with a large capacitor, because the output couples into
* it through Cgd of XM6 and must not reach the tail.
XRtail_filter pbias tail_gate vss rhigh w=0.5u l=84u
XCtail_filter vdd tail_gate vdd vdd sg13_lv_pmos w=120u l=5u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
XRload_filter pbias load_gate vss rhigh w=0.5u l=22u
XCload_filter vdd load_gate vdd vdd sg13_lv_pmos w=240u l=10u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* second stage
* XM5 at gm/Id near 8 for the output pole, XM6 50x the reference
XM5 out stage1 vss vss sg13_lv_nmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u
XM6 out load_gate vdd vdd sg13_lv_pmos w=500u l=0.5u ng=100 as=96.5p ad=95p ps=548.6u pd=538u

* Miller compensation
* Rz of 550 ohm puts the zero near the output pole
XRz stage1 comp vss rppd w=2u l=4u
XCc comp out cap_cmim w=25.8u l=25.8u

* feedback network, CI bottom plate on fb
XCI sense fb cap_cmim w=18.2u l=18.2u

* R as eight segments, so the body capacitance is spread along it as in
* the drawn chain. One device lumps it at the ends, which reads as -9 fF
* across CI at the carrier.
XR0 sense r1 vss rhigh w=0.5u l=77.13u
XR1 r1 r2 vss rhigh w=0.5u l=77.13u
XR2 r2 r3 vss rhigh w=0.5u l=77.13u
XR3 r3 r4 vss rhigh w=0.5u l=77.13u
XR4 r4 r5 vss rhigh w=0.5u l=77.13u
XR5 r5 r6 vss rhigh w=0.5u l=77.13u
XR6 r6 r7 vss rhigh w=0.5u l=77.13u
XR7 r7 fb vss rhigh w=0.5u l=77.13u
.ends charge_amp
