* Transmission-gate commutator
.subckt demodulator vdd vss in in_inv clk out en

* clock buffer, gated by en
* The P/N ratio puts the trip point near mid-supply, so that the rising and
* the falling clock edge, 1 ns long, see about the same delay. The NMOS are
* twice the old inverter's width for the stack. With en low clk_bar stays
* high and the whole chain stops.
XMN_BAR clk_bar clk stack_bar vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_BAR_EN stack_bar en vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_BAR clk_bar clk vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP_BAR_EN clk_bar en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_BUF clk_buf clk_bar vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_BUF clk_buf clk_bar vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* delay chain
* Each gate breaks on the early clock and makes only on the late one, three
* inverter delays on, which sets the break-before-make gap on either edge.
XMN_DELAY1 delay1 clk_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_DELAY1 delay1 clk_buf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* delay2 is gated by en too. With the chain stopped, clk_buf low already opens
* the in gate, and delay2 held high puts delay3 low, which opens the in_inv
* gate as well. A stopped clock alone would leave that one closed.
XMN_DELAY2 delay2 delay1 stack_delay vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_DELAY2_EN stack_delay en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_DELAY2 delay2 delay1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_DELAY2_EN delay2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN_DELAY3 delay3 delay2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_DELAY3 delay3 delay2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* in gate enable, low while clk_buf and delay2 are both high
XMN_EN1_IN enable_in clk_buf stack_in vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_EN2_IN stack_in delay2 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_EN1_IN enable_in clk_buf vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_EN2_IN enable_in delay2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* in gate drives
* The PMOS drive takes two light stages from the enable rather than one from
* the slow NMOS gate, so that both halves switch at about the same time.
XMN_DN_IN gate_n_in enable_in vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_DN_IN gate_n_in enable_in vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN_DQ_IN enable_bar_in enable_in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_DQ_IN enable_bar_in enable_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_DP_IN gate_p_in enable_bar_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_DP_IN gate_p_in enable_bar_in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* in to out while clk is high
* L 1u because a short NMOS sits at threshold at 0.6 V at ss_cold
* W 28u keeps Ron near 0.71k (0.74% of the 96.4k input resistor) there
XMN_IN in gate_n_in out vss sg13_lv_nmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
XMP_IN in gate_p_in out vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* in_inv gate enable, low while clk_bar and delay3 are both high
XMN_EN1_INV enable_inv clk_bar stack_inv vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN_EN2_INV stack_inv delay3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_EN1_INV enable_inv clk_bar vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP_EN2_INV enable_inv delay3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* in_inv gate drives
XMN_DN_INV gate_n_inv enable_inv vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP_DN_INV gate_n_inv enable_inv vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN_DQ_INV enable_bar_inv enable_inv vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP_DQ_INV enable_bar_inv enable_inv vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN_DP_INV gate_p_inv enable_bar_inv vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP_DP_INV gate_p_inv enable_bar_inv vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* in_inv to out while clk is low
XMN_INV in_inv gate_n_inv out vss sg13_lv_nmos w=28u l=1u ng=4 as=7.42p ad=5.32p ps=44.12u pd=29.52u
XMP_INV in_inv gate_p_inv out vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

.ends demodulator
