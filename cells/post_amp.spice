* Post-amplifier, gain -10 stage and its unity inverting copy
.subckt post_amp vdd vss in vcm out fb out_inv fb_inv pbias en

* bias filters
* 20 kOhm and 2 pF keep the output swing, coupled through Cgd of the big loads, off the shared pbias
XRbias pbias bias_load vss rppd w=1u l=77.57u
XCbias bias_load vdd cap_cmim w=36.5u l=36.5u
* The inverter's load has a filter of its own. On a shared gate, out_inv moved the gain stage's
* load and so out, which fed back into sum_inv through Rin more strongly than through Rfb.
XRbias_inv pbias bias_load_inv vss rppd w=1u l=77.57u
XCbias_inv bias_load_inv vdd cap_cmim w=36.5u l=36.5u
* Tail current noise reaches the summing node through Cgs, so the tail gates get a 0.5 MHz filter.
* The 100 kOhm is rhigh because a long rppd on this gate-only node let the operating point run away.
XRbias_tail pbias bias_tail vss rhigh w=1u l=67.5u
XCbias_tail bias_tail vdd cap_cmim w=36.5u l=36.5u

* power-down, every filtered gate pulled to vdd at its capacitor
* Narrow and long, since their leakage flows through the filter resistors.
* The cascode bias hangs on bias_load and goes off with it.
XMoff_load bias_load en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff_load_inv bias_load_inv en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoff_tail bias_tail en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gain stage, tail and output current
* 540 uA tail for the pair's thermal noise, 440 uA second stage, mirrors of the 9 uA unit at tt
XMtail tail bias_tail vdd vdd sg13_lv_pmos w=620u l=0.5u ng=62 as=120.8p ad=117.8p ps=664.2u pd=643.6u
XMload out bias_load vdd vdd sg13_lv_pmos w=480u l=0.5u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u

* gain stage, input pair
* gm/Id 18.5 at tt and |Vgs| 0.47 V at ss_cold, L 0.4u for a small summing-node capacitance
XMpos stage1 vcm tail tail sg13_lv_pmos w=480u l=0.4u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u
XMneg mirror sum tail tail sg13_lv_pmos w=480u l=0.4u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u

* gain stage, cascode bias
* A diode replica of the cascode stands on a short foot device with its gate at cascode_bias.
* The foot sits in triode, and its drop follows the mirror's saturation voltage over the corners
* (0.17 V at ss_cold to 0.30 V at ff_hot). A single diode rises faster than stage1 at ff_hot and
* pushes the cascode into triode.
* 9 uA from bias_load, so the bias goes off with the load in power-down
XMcas_source cascode_bias bias_load vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* current density of the cascode, and its source near the cascode's, for the same body effect
XMcas_bias cascode_bias cascode_bias cascode_foot vss sg13_lv_nmos w=8u l=0.3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* L 0.6u centres the drop between the mirror's and the cascode's limits at tt and ff_hot.
* A longer foot loses the short mirror's temperature tracking.
XMcas_foot cascode_foot cascode_bias vss vss sg13_lv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCcas cascode_bias vss cap_cmim w=18.3u l=18.3u

* gain stage, cascoded mirror load
* The mirror and its cascode must both stay saturated below stage1, which is only 0.44 to 0.48 V
* over the corners. A short, narrow mirror (gm/Id 9.4 at tt) keeps its Vgs less Vdsat above the
* cascode's Vdsat on the diode side, and its Vgs near stage1 at ff_hot.
XMdiode cascode_a mirror vss vss sg13_lv_nmos w=16u l=0.3u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMmirror cascode_b mirror vss vss sg13_lv_nmos w=16u l=0.3u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* gm/Id 22 at tt and 18 at ff_hot, so the cascode needs only 0.12 to 0.15 V
XMcas_diode mirror cascode_bias cascode_a vss sg13_lv_nmos w=240u l=0.3u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
XMcas_mirror stage1 cascode_bias cascode_b vss sg13_lv_nmos w=240u l=0.3u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* gain stage, second stage
* gm/Id 7.8 puts stage1 at 0.46 V, enough for the cascode above the saturated mirror
XMdrive out stage1 vss vss sg13_lv_nmos w=45u l=1u ng=5 as=9.9p ad=9.9p ps=56.2u pd=56.2u

* gain stage, compensation
* 370 Ohm, about 1/gm of the second stage
XRz stage1 comp vss rppd w=1u l=1.17u
* 1 pF for about 460 MHz of gain-bandwidth at tt and 355 MHz at ss_cold. Less widens the output
* noise band past the 99 harmonics that the noise estimate folds, first with R1 doubled (the planted fault).
XCc comp out cap_cmim w=25.8u l=25.8u

* gain network
* 2.5 kOhm units, low for their noise. R2 is ten units of R1 so the ratio holds with the contact resistance.
XR1 in sum vss rppd w=1u l=9.4u
XR2_0 fb r2_1 vss rppd w=1u l=9.4u
XR2_1 r2_1 r2_2 vss rppd w=1u l=9.4u
XR2_2 r2_2 r2_3 vss rppd w=1u l=9.4u
XR2_3 r2_3 r2_4 vss rppd w=1u l=9.4u
XR2_4 r2_4 r2_5 vss rppd w=1u l=9.4u
XR2_5 r2_5 r2_6 vss rppd w=1u l=9.4u
XR2_6 r2_6 r2_7 vss rppd w=1u l=9.4u
XR2_7 r2_7 r2_8 vss rppd w=1u l=9.4u
XR2_8 r2_8 r2_9 vss rppd w=1u l=9.4u
XR2_9 r2_9 sum vss rppd w=1u l=9.4u
* 85 fF of lead (zero at 75 MHz) against the summing-node pole of the wide pair (about 55 MHz).
* More lead raises the crossover and lags the carrier, less costs margin at ff_hot.
XClead fb sum cap_cmim w=7.45u l=7.45u

* inverter, tail and output current
* 90 uA tail, 230 uA second stage
XMtail_inv tail_inv bias_tail vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMload_inv out_inv bias_load_inv vdd vdd sg13_lv_pmos w=250u l=0.5u ng=25 as=49p ad=49p ps=269.8u pd=269.8u

* inverter, input pair
* The commutator passes this OTA's 1/f noise at 20 kHz unchopped, so each half has 200 um2.
XMpos_inv stage1_inv vcm tail_inv tail_inv sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMneg_inv mirror_inv sum_inv tail_inv tail_inv sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* inverter, mirror load
* L 4u and gm/Id 6.8 keep the mirror's 1/f noise, referred to the input, small
XMdiode_inv mirror_inv mirror_inv vss vss sg13_lv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMmirror_inv stage1_inv mirror_inv vss vss sg13_lv_nmos w=12u l=4u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* inverter, second stage
* Vgs equal to the mirror's at tt, for low systematic offset (within 0.8 mV over the corners)
XMdrive_inv out_inv stage1_inv vss vss sg13_lv_nmos w=24u l=1u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u

* inverter, compensation
* 3.1 kOhm puts a left-half-plane zero near crossover, which returns part of the phase of the sum_inv pole
XRz_inv stage1_inv comp_inv vss rppd w=1u l=11.7u
* 0.72 pF for 60 degrees at ff_hot against the pole of the long mirror
XCc_inv comp_inv out_inv cap_cmim w=21.85u l=21.85u

* inverter network
* two units each side, so out sees 5 kOhm here
XRin_0 fb rin_1 vss rppd w=1u l=9.4u
XRin_1 rin_1 sum_inv vss rppd w=1u l=9.4u
XRfb_0 fb_inv rfb_1 vss rppd w=1u l=9.4u
XRfb_1 rfb_1 sum_inv vss rppd w=1u l=9.4u
* 0.3 pF returns part of the phase of the sum_inv pole, which the large pair brought to 55 MHz
XClead_inv fb_inv sum_inv cap_cmim w=14u l=14u

.ends post_amp
