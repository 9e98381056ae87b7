* Charge amplifier, two-stage Miller OTA with CI and R from fb to sense
.subckt charge_amp vdd vss sense vcm out fb pbias en

* input pair, placed XM1A XM2A XM2B XM1B
* About 2.4 times the first pair's current at gm/Id near 20. Noise in the
* summing node goes as (C0 + Cin)/sqrt(gm), and flicker takes a third of the
* pair's noise at 2 MHz. L=0.22u is the trade between the gate capacitance
* and the gds that the parasitic row needs at ff_hot (1.9% at 0.2u against
* the specification's 2%). |Vgs| stays at 0.48 V at ss_cold. PMOS fingers
* stay at 10u or less, because the model's threshold climbs on wider fingers.
XM1A mirror sense tail tail sg13_lv_pmos w=360u l=0.22u ng=72 as=69.9p ad=68.4p ps=398u pd=387.4u
XM2A stage1 vcm tail tail sg13_lv_pmos w=360u l=0.22u ng=72 as=69.9p ad=68.4p ps=398u pd=387.4u
XM2B stage1 vcm tail tail sg13_lv_pmos w=360u l=0.22u ng=72 as=69.9p ad=68.4p ps=398u pd=387.4u
XM1B mirror sense tail tail sg13_lv_pmos w=360u l=0.22u ng=72 as=69.9p ad=68.4p ps=398u pd=387.4u

* mirror load
* gm/Id near 6 at tt. A lower gm/Id pushes the pair's drain up until it
* leaves saturation at ff_hot, where its margin is 0.09 V. L=3u cuts the
* mirror's flicker noise and raises its output resistance.
XM3 mirror mirror vss vss sg13_lv_nmos w=80u l=3u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XM4 stage1 mirror vss vss sg13_lv_nmos w=80u l=3u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* tail, about 100x the reference
* L=1u against its flicker noise. Its gm/Id follows the pbias diode, so only
* the pair's coupling (Cgs of XM1 over gm) keeps its noise down.
XM7 tail tail_gate vdd vdd sg13_lv_pmos w=1860u l=1u ng=186 as=356.4p ad=353.4p ps=1951u pd=1931u

* pbias filters, about 16 kHz on the tail and 100 kHz on the load
* Tail noise reaches sense through the pair, and pbias itself carries about
* 40 nV/rtHz at the carrier, so both mirror gates are filtered. The tail
* gate carries XM7's own 12 pF beside XCtail_filter. A MOS capacitor adds
* the thermal noise of its channel, so XCtail_filter uses short fingers.
* The load gate gets its own filter with a large capacitor, because the
* output couples into it through Cgd of XM6 and must not reach the tail.
* Gate leakage through XRtail_filter lowers the tail current by about 2%.
XRtail_filter pbias tail_gate vss rhigh w=0.5u l=168u
XCtail_filter vdd tail_gate vdd vdd sg13_lv_pmos w=960u l=1u ng=96 as=185.4p ad=182.4p ps=1017u pd=996.5u
XRload_filter pbias load_gate vss rhigh w=0.5u l=22u
XCload_filter vdd load_gate vdd vdd sg13_lv_pmos w=240u l=10u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* power-down, both filtered gates pulled to vdd at their capacitors
* Pulled at pbias instead, the 16 kHz tail filter would keep the tail on for
* tens of microseconds. The switches are narrow and long because their
* leakage flows through the filter resistors: a 1u/0.13u one leaks 2.3 nA at
* ff_hot, which moves the tail gate by 0.8 mV.
XMOFF_TAIL tail_gate en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMOFF_LOAD load_gate en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
* XM5 at gm/Id near 8.5, XM6 50x the reference. The 2.5 kOhm post-amplifier
* input sets most of the output conductance, so gm5 and the gds of XM5
* (L=1.5u) set the DC gain.
XM5 out stage1 vss vss sg13_lv_nmos w=90u l=1.5u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u
XM6 out load_gate vdd vdd sg13_lv_pmos w=500u l=0.5u ng=100 as=96.5p ad=95p ps=548.6u pd=538u

* Miller compensation
* 2.5 pF follows the pair's gm. Rz of 800 ohm puts the zero near the
* crossover, which returns the phase that the larger XM5 takes.
XRz stage1 comp vss rppd w=2u l=6u
XCc comp out cap_cmim w=40.8u l=40.8u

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
