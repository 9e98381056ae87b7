# gyro_readout

gyro_readout is a synchronous-detection capacitance readout channel for the sense electrodes of a MEMS vibrating-ring gyroscope, built as hard IP on IHP SG13G2 with sg13_lv devices. Two anti-phase 2 MHz carriers of 0.5 V drive the sense pair, whose common electrode is the virtual ground of a charge amplifier, so the 0.5 to 2 pF pad parasitic carries no signal charge. A post-amplifier gains the carrier by 10 and makes an inverted copy, a transmission-gate commutator picks one or the other with the demodulation clock, and a 100 kHz Sallen-Key low-pass leaves the baseband. The offset and 1/f noise of the charge amplifier and of the post-amplifier's gain stage enter after the sensor's modulation, so the commutator moves them to the carrier and the low-pass removes them. Those of the inverting copy and the low-pass are not chopped: the commutator passes the inverting copy's own noise and offset to baseband at half weight, and the low-pass comes after it. The output moves 6.37 mV per fF of capacitance difference about vcm (0.45 V) in the ideal case (0.5 V / 0.5 pF x 10 x 2/pi).

```
 carrier+ ──┤├ C+ ─┐
                   ├─ sense ─[charge_amp]─ ca_out ─[post_amp]─┬─ pa_out ──┐
 carrier− ──┤├ C− ─┘   │      CI 0.5p, R 2M     gain −10      └─ pa_inv ──┤ [demodulator]─ dm_out ─[lowpass]─ out
                      Cpar                                      unity copy  clk ─┘          100 kHz SK
 vcm 0.45 V ── all non-inverting inputs          [bias] ── pbias to every OTA
```

## Setup

The project needs ngspice 45, KLayout with its Python module ($PYTHON_EXE or python3), Magic and netgen, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the sign-off tool installed on the machine. Clone the project with the shared folder beside it, because ../shared holds the specification and the locked limits that `signoff lock` compares:

    workspace/
      shared/          specification, architecture, kit notes, lock/
      gyro_readout/    this repository

Then, from the project's root, install the Python packages (numpy, scipy, matplotlib and pytest) and check that the sign-off tool answers:

    python3 -m pip install -r requirements.txt
    signoff help

A bare `make` lists the targets and starts nothing.

## Blocks

Each block is one hand-written SPICE subcircuit under cells/. The reason for each size is given beside the device.

| Cell | Ports | Circuit |
|---|---|---|
| bias | vdd vss pbias nbias en | Beta multiplier on an rppd resistor with start-up. pbias is the gate of a PMOS diode at 10 uA per W=10u L=0.5u, driven by five copies of the core current. With en low the core is held off, pbias goes to vdd and the start-up injector is opened in series. |
| charge_amp | vdd vss sense vcm out fb pbias en | Two-stage Miller OTA with a common-centroid PMOS input pair. CI (one 0.5 pF cap_cmim) and R (2 MOhm as eight rhigh segments) run from fb to sense. pbias is RC-filtered before both mirrors, and en low pulls both filtered gates to vdd. |
| post_amp | vdd vss in vcm out fb out_inv fb_inv pbias en | Gain −10 (2.5 kOhm and 25 kOhm rppd) and a unity inverter (5 kOhm each side) with its own OTA. en low pulls its three filtered gates to vdd. |
| demodulator | vdd vss in in_inv clk out en | Two CMOS transmission gates with long NMOS switches, driven from a delay chain so that one breaks before the other makes on both clock edges. out follows in while clk is high. en low stops the chain and opens both gates. |
| lowpass | vdd vss in out fb pbias en | Unity-gain Sallen-Key at 100 kHz, Q 0.707, 96 kOhm rppd and 22.5 pF and 11.25 pF of cap_cmim, PMOS-input Miller follower. en low holds in and out near vss. |
| gyro_readout | vdd vss sense vcm clk out en | Top level. Joins each amplifier's out to its fb with a wire and carries the inter-block wire loads and an estimated 0.05 fF from clk to sense. |

Every feedback block brings its OTA output (out) and the top of its feedback network (fb) to ports, so the loop benches can inject between them with every real load in place. Every block is drawn, and every channel figure below comes from the five extractions.

The ports of the channel are these.

| Port | Direction | Level | Driven by |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | the chip supply |
| sense | input | virtual ground at vcm | the common electrode of the sense pair, behind 0.5 to 2 pF of pad |
| vcm | input | 0.45 V | a reference through 50 ohm (bench) |
| clk | input | 0 to vdd, 2 MHz | the drive loop, high while carrier+ is above vcm |
| en | input | 0 to vdd, high runs the channel | the chip's control logic |
| out | output | vcm + 6.37 mV/fF nominal, near vss while en is low | drives 2 pF |

## Drawn blocks

Each block is drawn by a short klayout.db script of its own under layout/, from the kit's PCells, with the helpers for placement, via stacks, taps and labels shared in layout/draw.py. `make layout` writes the five GDS into build/gds, which is never committed, and `make layout-plot` draws the pictures below. Every port of the subcircuit is a labelled pin in the top cell, en included.

| Block | Matching as drawn | Size | Area |
|---|---|---|---|
| bias | XMN1 and the four XMN2 units in one row, D B B A B B D, over the five output copies, D O O O O O D, on one gate strip; XRS between two dummy resistors; the PMOS mirror as ABBA halves with dummies | 265.4 um × 54.3 um | 14 418 um² |
| charge_amp | input pair ABBA with dummies in its own n-well on the common source, the mirror on the same centre line, CI and the R chain at the end of the sense wire | 245.9 um × 104.2 um | 25 625 um² |
| post_amp | R1 and the ten R2 units in one row of unit rppd with R1 in the middle and a dummy at each end, Rin and Rfb as ABBA in a second row, both input pairs ABBA with dummies in their own wells, the two OTAs mirrored about the resistor rows | 163.5 um × 152.9 um | 24 999 um² |
| demodulator | the two transmission gates and their drive stages mirrored about out, one clock spine, clk and en at the bottom edge | 24.7 um × 35.5 um | 874 um² |
| lowpass | C1 and C2 as a 3 × 3 array of 50 um units with C2 on the diagonal, R1 and R2 as eight units interleaved ABBAABBA between dummies, the follower pair ABBA in its own well | 269.6 um × 210.7 um | 56 811 um² |
| all five | the top level is not drawn yet | | 122 727 um² |

The sizes are the GDS bounding boxes and the areas signoff's figure CELL.area_um2, from the run named under Results. The wiring capacitance that Magic extracts on the sensitive nets (`make pex` of 2026-12-24, extracted view) is in the design notes (sense 96.3 fF, of which 69.4 fF to the pair's own common source; fb 7.8 fF; the post-amplifier's summing nodes 58.4 and 53.3 fF, mostly to their pairs' tails; the low-pass's mid and inp 101 and 188 fF, of which 49 and 46 fF to vss against 22.5 and 11.25 pF of filter capacitance).

Two planted faults aim at the drawn matched structures. tests/faults/post_amp_feedback_unit_open.patch leaves the unit R2_3 of the post-amplifier's feedback array unconnected, which LVS in signoff/post_amp.toml catches, and tests/faults/pair_drain_via_missing.patch drops the via that joins one half of the charge amplifier's input pair to the mirror, which LVS in signoff/charge_amp.toml catches.

![Drawn bias](doc/bias_layout.png)

![Drawn charge amplifier](doc/charge_amp_layout.png)

![Drawn post-amplifier](doc/post_amp_layout.png)

![Drawn demodulator](doc/demodulator_layout.png)

![Drawn low-pass](doc/lowpass_layout.png)

Magic writes every finger as a device of its own, which makes the channel benches about ten times slower. For the channel, `make pex` merges parallel fingers of Magic's netlist into one device each (layout/merge_fingers.py) and keeps every wiring capacitor, and the channel's configuration simulates those netlists. Each block's own configuration (signoff/BLOCK.toml) simulates Magic's netlist as written. For the charge amplifier the two agree on the transfer within 0.1%, but the merged core reads about 1 deg more phase margin and 6% more gain-bandwidth at tt, which comes from the kit model's gate capacitance for one finger against many (design notes).

## Results

The datasheet (doc/datasheet.md) gives every row in both views with its least, typical and greatest figure and the corner of each, the curves, and each block's size and own rows. The table below holds the worst figure over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs), with en high. The all-extracted column is `make signoff` of 2026-12-24 on this design, in which every block of the channel is its extracted layout with merged fingers and signoff/gyro_readout.toml met all 31 rows. The clean-clone CI run of commit 3a8164f the same day gave the same values.csv and ended SIGNOFF PASS in all six configurations. The schematic column is `make schematic` of the same day, every block as its schematic, which no longer carries the wire loads that the drawn blocks replaced. The column before is the clean-clone CI run of 2026-12-24 with the charge amplifier alone drawn.

| Row | Specification's limit | All extracted | Schematic | Core extracted, before | Where |
|---|---|---|---|---|---|
| Sensitivity, 2 pF parasitic | 5.096 to 7.644 mV/fF | 5.598 (6.604 greatest) | 5.594 (6.588) | 5.591 (6.588) | ss_cold (ff_hot) |
| Nonlinearity over ±10 fF | at most 1% FS | 0.015% | 0.013% | 0.014% | ff_hot |
| Sensitivity change, parasitic 0.5 to 2 pF | at most 2% | 1.72% | 1.77% | 1.73% | ff_hot |
| Offset, 3 sigma of 30 mismatch samples | within ±2 fF | 0.38 fF | 0.37 fF | 0.38 fF | ss_cold |
| Input-referred noise, 2 pF, 85 C, demodulated (.noise estimate) | at most 0.1 aF/rtHz | 0.0462 | 0.0476 | 0.0462 | tt |
| Supply current, 1.2 V, 27 C | at most 3.3 mA | 2.88 mA | 2.88 mA | 2.88 mA | tt |
| 20 kHz tone for ±10 fF, typical | 50.96 to 76.44 mV | 61.0 mV | 60.9 mV | 60.9 mV | tt |
| 20 kHz tone for ±10 fF, all corners | 50.96 to 76.44 mV | 55.7 mV | 55.7 mV | 55.7 mV | ss_cold |
| Charge-amplifier phase margin, 0.5 and 2 pF | at least 55 deg | 75.1 deg | 76.5 deg | 73.5 deg | ff_hot |
| Charge-amplifier GBW | at least 120 MHz | 446 MHz | 441 MHz | 448 MHz | ss_cold, 2 pF |
| Post-amplifier phase margin | at least 55 deg | 65.5 deg | 62.8 deg | 63.1 deg | ff_hot |
| Post-amplifier GBW | at least 220 MHz | 375 MHz | 357 MHz | 356 MHz | ss_cold |
| Inverting copy phase margin | at least 55 deg | 62.3 deg | 60.6 deg | 60.2 deg | ff_hot |
| Sallen-Key buffer phase margin | at least 55 deg | 75.3 deg | 76.0 deg | 75.7 deg | ff_hot |
| Bias start-up on a 1 us supply ramp | at most 5 us | 1.70 us | 1.71 us | 1.71 us | tt |
| Model sensitivity against the transistors | at most 5% | 0.42% | not run | 0.43% | ss_cold |
| Stretch: sensitivity with a 5 MHz carrier | 5.096 to 7.644 mV/fF | 5.238 mV/fF | tt stopped | 5.219 mV/fF | ss_cold |
| Stretch: noise | at most 0.05 aF/rtHz | 0.0462, met | 0.0476, met | 0.0462, met | tt |

Each drawn block alone, in its own configuration and on Magic's netlist as written, has no DRC error, matches in LVS and meets its rows at every corner in the same `make signoff` and in the runs of signoff/lowpass.toml and signoff/post_amp.toml that followed it. Its figures are in the datasheet beside the same rows of the channel's schematic run. The least are 1.70 us of start-up (bias, tt), 74.4 deg of charge-amplifier phase margin (ff_hot, 2 pF), 62.5 and 60.4 deg of post-amplifier and inverting-copy phase margin (ff_hot), 74.2 deg for the follower (ff_hot), and a 0.102 ns break-before-make gap and 712 Ohm of on-resistance for the commutator (ff_hot and ss_cold).

The merged post-amplifier reads about 3 deg more phase margin in the channel than the same block's Magic netlist with one device a finger (65.5 against 62.5 deg at ff_hot), as the charge amplifier did by about 1 deg. The channel's rows are judged on the merged netlists and the blocks' own rows on the unmerged ones, so the locked post-amplifier rows hold on the more pessimistic of the two. In the schematic run two transients stopped with a timestep too small at a clock edge, the 5 MHz transfer at tt and the power-down run at tt, so signoff gives those rows no schematic figure at tt; the design notes give what is known of these stops. The thinnest margins are the parasitic change at ff_hot (1.72% against 2%), since the post-amplifier's 2.5 kOhm input loads the charge amplifier, and the inverting copy's phase margin at ff_hot (60.4 deg on the block alone against 55). The supply current is 4.28 mA at ff_hot (power_down bench with en high), where the specification sets no limit.

The project's own rows, in the all-extracted run: every loop figure holds at mean less 3 sigma of 30 mismatch samples at every corner (worst 61.6 deg, the inverting copy at ff_hot, and 358 MHz, the post-amplifier's gain-bandwidth at ss_cold), the commutator breaks before it makes by 0.102 ns or more (ff_hot, 73.3 ps on the schematic, since the drawn wiring slows the delay chain), the bias starts from its zero-current state within 0.68 us (ff_hot), its core current ends between 6.00 uA (ss_cold) and 13.9 uA, its start-up gate ends at 0.5% of the supply or less, and every OTA signal-path device keeps at least 28.3 mV of saturation margin (the post-amplifier's cascode at ff_hot).

### Power-down

en low turns the channel off: the bias core is held off with its start-up injector opened by a series switch, every RC-filtered mirror gate is pulled to vdd at its filter capacitor by a 0.5u/1u PMOS, the clock chain of the commutator stops with both transmission gates open, and the low-pass input and output are clamped to vss, so that no capacitor keeps a charge while off. The power_down bench holds +10 fF, runs the carriers and clk throughout, takes en low at 30 us and high again at 50 us, and takes the currents as means of that transient over whole carrier periods (all-extracted run).

| Mode | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Run (en high), supply current | 2.878 mA | 1.730 mA | 4.279 mA | |
| Power-down (en low), supply current | 0.100 uA | 0.005 uA | 2.64 uA | at most 1 uA at tt (project row) |
| Wake-up from en rising until out stays within 0.64 mV | 15.7 us | 24.3 us | 11.6 us | at most 50 us (project row) |
| Output after wake-up less output before | 0.013 mV | 0.014 mV | 0.006 mV | within ±0.64 mV (project row) |

While off at tt the start-up node kick sits at 1.195 V (the injector is opened in series, so kick may stay high), both NMOS gate drives of the commutator at 57 nV and both PMOS drives at 1.2 V, and out at 0.02 mV from vss. The wake-up is the low-pass settling from vss. A planted fault, tests/faults/startup_injector_ungated.patch (the injector's series switch left out, so XMS1 runs from pcore straight to nbias), draws 28.7 uA off at tt and is caught by the power_down_current row.

The Python model (model/, view: model) is built at each corner from block parameters alone, each OTA's gain from its loop bench, CI, R and the summing node from the charge-amplifier loop bench, the inverting stages' network ratios from their summing nodes, the low-pass from its own copy and the commutation instant from the gate drives, in the same run. It takes no closed-loop gain of the channel, and it predicts the transistor sensitivity within 0.42% (ss_cold), where the specification allows 5%. Its noise and offset also come from block benches: the charge amplifier's input-referred noise at the carrier's odd harmonics, the post-amplifier's and the inverting copy's at their outputs, the commutator and low-pass at 20 kHz, and each OTA's offset, the commutator's injection and the clock's coupling, carried to the output as the channel's noise estimate does. It predicts the channel noise bench's figure within 0.7% at every corner (0.04110 against 0.04084 aF/rtHz at tt, 0.03641 against 0.03615 at ss_cold, 0.04666 against 0.04641 at ff_hot, at each corner's temperature) and the channel offset bench's nominal offset within 0.006 fF (0.0051 against 0.0038 fF at tt, 0.1065 against 0.1119 at ss_cold, −0.1250 against −0.1303 at ff_hot). Driven with a 20 kHz ring motion carrying a 10 fF full-scale Coriolis modulation, it gives an SNR of 80.3 to 82.1 dB in a 100 Hz rate band over the corners, now from its own noise. With no phase correction of the drive's reference, the low-pass phase at 20 kHz (13.4 to 19.7 deg) reads 24 to 36% of the quadrature as rate. The datasheet and the design notes give the model's figures at each corner. A planted fault (tests/faults/post_amp_input_resistor_narrow.patch, the post-amplifier's input resistor netlisted and drawn at half the unit's width, so that LVS still matches) takes the model's sensitivity out of the specification's window at every corner and is caught by a row of the project's own on it.

The noise figure is the demodulated estimate in three parts: the half difference of the post-amplifier's outputs folded from the carrier's odd harmonics, their half sum at 20 kHz, which holds the inverting copy's own noise, and the commutator and low-pass at baseband. The noise bench also prints each device group's share, and the design notes give that table before and after the redesign with the error budget's prediction beside each. The largest parts are the charge amplifier's input pair and the R chain (the specification's 2 MOhm at 85 C).

![Channel output at typical](doc/tone_tt.png)

The plot is the function bench at tt from the extracted run, drawn by `make datasheet`.

## Sign-off

`signoff run` simulates every bench of a configuration at every corner and holds each figure to the specification's locked limits. signoff/gyro_readout.toml (kind models) holds the channel rows with all five blocks extracted. Each drawn block has a configuration of kind analog of its own, in which DRC, LVS and its rows are judged on the block alone: signoff/bias.toml (start-up), signoff/charge_amp.toml (phase margin at 0.5 and 2 pF), signoff/post_amp.toml (both phase margins), signoff/lowpass.toml (the follower's phase margin) and signoff/demodulator.toml (two rows of the project's own, the break-before-make gap and the on-resistance). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the channel is not signed off while any row stands there.

## Commands

Run the tests (pytest of the measurement code, the datasheet generator, the netlist merge, the wiring reader and the error budget, then the five layouts, their extractions and the whole sign-off of every configuration in signoff/). The two block configurations with planted faults run first, one at a time, because a fault copies the project with its build folder, and the channel then runs beside the other three blocks. This took 44 minutes in .ci/run on a clean clone on this machine's eight cores (2026-12-24, all five blocks drawn; 41 minutes with the charge amplifier alone drawn), over CI's aim of 30 minutes. Of that, the channel's rows took 2156 s and its four faults 378 s, and the five block configurations and pytest most of the rest. In the channel's rows the offset row's 93 mismatch transients took about 7650 CPU seconds, the transfer runs 3010, the function runs 770, the parasitic runs 770, the power-down runs 600 and the three loop benches with their mismatch samples 1290 (the model bench is not in this count):

    make test

Write the datasheet, doc/datasheet.md with its curves, from the runs that `make test` and `make schematic` leave in build/:

    make schematic
    make datasheet

The generator reads build/signoff/gyro_readout/spec (the extracted run, with the model bench's logs under model/) and build/schematic/spec, and stops with a message naming the file when one is missing or garbled. `python3 -m readout.datasheet --help` lists the folders that can be given instead of the defaults. The model's rate spectrum, doc/model_rate_spectrum.png, is drawn from the extracted run's model log at tt. `make model` runs the model bench alone at every corner.

`make plot` runs the channel at typical with ±10 fF of ring motion at 20 kHz and writes a plot of its output to build/channel_tt.png.

`make layout` draws the five blocks, `make pex` extracts them for the channel, `make layout-plot` draws their pictures into doc/, and `make schematic` runs every row with every block as its schematic. `make budget` prints the error budget's predictions (`make device_noise` runs the single-device bench whose figures it takes), `make crossings` runs the shortest benches at the crossings of the specification's ranges (also at the corners of crossings/gyro_readout.toml, slow transistors with fast passives and the reverse), and `make slow_ramp` runs the start-up bench on a 1 ms supply ramp at ss_cold and ff_hot (all outside CI).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the five blocks and the top level |
| layout/ | a layout script for each block, the drawing helpers they share, the picture script, the finger merge of the extractions and the wiring-capacitance reader |
| benches/ | ngspice decks, one per bench, and the shared sensor and source include |
| readout/ | measurement code that turns the decks' wrdata files into figures, the plots and the datasheet generator |
| budget/ | the error budget |
| model/ | the Python model of the channel, its bench and its rate spectrum plot |
| tests/ | pytest cases, decks they run (tests/cases) and planted faults (tests/faults) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | a configuration of the project's own with the crossing corners |
| doc/ | datasheet (generated by readout/datasheet.py), design review, design notes, plots |
