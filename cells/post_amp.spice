* Post-amplifier, gain -10 stage and its unity inverting copy
.subckt post_amp vdd vss in vcm out fb out_inv fb_inv pbias

* bias filters
* 20 kOhm and 2 pF keep the output swing, coupled through Cgd of the big loads, off the shared pbias
XRbias pbias bias_load vss rppd w=1u l=77.57u
XCbias bias_load vdd cap_cmim w=36.5u l=36.5u
* Tail current noise reaches the summing node through Cgs, so the tail gates get a 0.5 MHz filter.
* The 100 kOhm is rhigh because a long rppd on this gate-only node let the operating point run away.
XRbias_tail pbias bias_tail vss rhigh w=1u l=67.5u
XCbias_tail bias_tail vdd cap_cmim w=36.5u l=36.5u

* gain stage, tail and output current
* 400 uA tail, 480 uA second stage, mirrors of the 10 uA reference
XMtail tail bias_tail vdd vdd sg13_lv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u
XMload out bias_load vdd vdd sg13_lv_pmos w=480u l=0.5u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u

* gain stage, input pair
* gm/Id 16 at tt and |Vgs| 0.49 V at ss_cold, L 0.4u for a small summing-node capacitance
XMpos stage1 vcm tail tail sg13_lv_pmos w=210u l=0.4u ng=21 as=41.4p ad=41.4p ps=228.3u pd=228.3u
XMneg mirror sum tail tail sg13_lv_pmos w=210u l=0.4u ng=21 as=41.4p ad=41.4p ps=228.3u pd=228.3u

* gain stage, cascode bias
* 10 uA into a narrow diode holds the mirror drains between 0.13 and 0.25 V over the corners
XMcas_source cascode_bias bias_load vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMcas_bias cascode_bias cascode_bias vss vss sg13_lv_nmos w=0.7u l=1u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XCcas cascode_bias vss cap_cmim w=18.3u l=18.3u

* gain stage, cascoded mirror load
* The cascode lifts the first-stage gain from about 30 to 60, since short NMOS reach gm/gds of only 25 here.
* gm/Id 7 for low noise from the mirror
XMdiode cascode_a mirror vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMmirror cascode_b mirror vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* gm/Id 17 for a low Vgs
XMcas_diode mirror cascode_bias cascode_a vss sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XMcas_mirror stage1 cascode_bias cascode_b vss sg13_lv_nmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* gain stage, second stage
* gm/Id 8 puts stage1 near 0.44 V, above the cascode's saturation voltage at ff_hot
XMdrive out stage1 vss vss sg13_lv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* gain stage, compensation
* 370 Ohm, about 1/gm of the second stage
XRz stage1 comp vss rppd w=1u l=1.17u
* 0.85 pF for about 330 MHz of gain-bandwidth at tt and 245 MHz at ss_cold
XCc comp out cap_cmim w=23.8u l=23.8u

* gain network
* R2 is ten units of R1 so the ratio holds with the contact resistance
XR1 in sum vss rppd w=1u l=38.65u
XR2_0 fb r2_1 vss rppd w=1u l=38.65u
XR2_1 r2_1 r2_2 vss rppd w=1u l=38.65u
XR2_2 r2_2 r2_3 vss rppd w=1u l=38.65u
XR2_3 r2_3 r2_4 vss rppd w=1u l=38.65u
XR2_4 r2_4 r2_5 vss rppd w=1u l=38.65u
XR2_5 r2_5 r2_6 vss rppd w=1u l=38.65u
XR2_6 r2_6 r2_7 vss rppd w=1u l=38.65u
XR2_7 r2_7 r2_8 vss rppd w=1u l=38.65u
XR2_8 r2_8 r2_9 vss rppd w=1u l=38.65u
XR2_9 r2_9 sum vss rppd w=1u l=38.65u
* 35 fF cancels part of the summing-node pole. Full cancellation would put the same pole into
* the closed-loop gain and add several degrees of lag at 2 MHz.
XClead fb sum cap_cmim w=4.83u l=4.83u

* inverter, tail and output current
* 100 uA tail, 400 uA second stage
XMtail_inv tail_inv bias_tail vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMload_inv out_inv bias_load vdd vdd sg13_lv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* inverter, input pair
* gm/Id 17 at tt, 40 um2 a half for offset
XMpos_inv stage1_inv vcm tail_inv tail_inv sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
XMneg_inv mirror_inv sum_inv tail_inv tail_inv sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* inverter, mirror load
* gm/Id 10, 10 um2 a half for offset
XMdiode_inv mirror_inv mirror_inv vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMmirror_inv stage1_inv mirror_inv vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* inverter, second stage
* eight times the mirror at the same current density, for low systematic offset
XMdrive_inv out_inv stage1_inv vss vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* inverter, compensation
* 3.1 kOhm puts a left-half-plane zero near crossover, which returns the phase of the sum_inv pole
* without a large lead capacitor and its closed-loop lag
XRz_inv stage1_inv comp_inv vss rppd w=1u l=11.7u
* 0.65 pF for 100 MHz at ss_cold
XCc_inv comp_inv out_inv cap_cmim w=20.8u l=20.8u

* inverter network
* two units each side, so out sees 20 kOhm here
XRin_0 fb rin_1 vss rppd w=1u l=38.65u
XRin_1 rin_1 sum_inv vss rppd w=1u l=38.65u
XRfb_0 fb_inv rfb_1 vss rppd w=1u l=38.65u
XRfb_1 rfb_1 sum_inv vss rppd w=1u l=38.65u
XClead_inv fb_inv sum_inv cap_cmim w=4.47u l=4.47u

* wire loads
Xwire_out out vss cparasitic c=20f
Xwire_out_inv out_inv vss cparasitic c=20f
Xwire_sum sum vss cparasitic c=10f
Xwire_sum_inv sum_inv vss cparasitic c=10f
Xwire_tail tail vss cparasitic c=10f
Xwire_tail_inv tail_inv vss cparasitic c=10f
.ends post_amp
