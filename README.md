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
| charge_amp | vdd vss sense vcm out fb pbias en | Two-stage Miller OTA with a common-centroid PMOS input pair. CI (one 0.5 pF cap_cmim) and R (2 MOhm as eight rhigh segments) run from fb to sense. pbias is RC-filtered before both mirrors, and en low pulls both filtered gates to vdd. This cell is drawn. |
| post_amp | vdd vss in vcm out fb out_inv fb_inv pbias en | Gain −10 (2.5 kOhm and 25 kOhm rppd) and a unity inverter (5 kOhm each side) with its own OTA. en low pulls its three filtered gates to vdd. |
| demodulator | vdd vss in in_inv clk out en | Two CMOS transmission gates with long NMOS switches, driven from a delay chain so that one breaks before the other makes on both clock edges. out follows in while clk is high. en low stops the chain and opens both gates. |
| lowpass | vdd vss in out fb pbias en | Unity-gain Sallen-Key at 100 kHz, Q 0.707, 96 kOhm rppd and 22.5 pF and 11.25 pF of cap_cmim, PMOS-input Miller follower. en low holds in and out near vss. |
| gyro_readout | vdd vss sense vcm clk out en | Top level. Joins each amplifier's out to its fb with a wire and carries the inter-block wire loads and an estimated 0.05 fF from clk to sense. |

Every feedback block brings its OTA output (out) and the top of its feedback network (fb) to ports, so the loop benches can inject between them with every real load in place.

The ports of the channel are these.

| Port | Direction | Level | Driven by |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | the chip supply |
| sense | input | virtual ground at vcm | the common electrode of the sense pair, behind 0.5 to 2 pF of pad |
| vcm | input | 0.45 V | a reference through 50 ohm (bench) |
| clk | input | 0 to vdd, 2 MHz | the drive loop, high while carrier+ is above vcm |
| en | input | 0 to vdd, high runs the channel | the chip's control logic |
| out | output | vcm + 6.37 mV/fF nominal, near vss while en is low | drives 2 pF |

## Drawn core

layout/charge_amp.py draws the charge amplifier with CI and R from the kit's PCells (`make layout` writes build/gds/charge_amp.gds, which is never committed). The input pair is one row, dummy, XM1A, XM2A, XM2B, XM1B, dummy, in its own n-well on the common source, and the mirror is dummy, XM3, XM4, XM4, XM3, dummy on the same centre line. CI and the R chain sit at the end of the sense wire, with fb about 5 um long. The core is 245.9 um by 104.2 um (193.9 um by 88.4 um before the noise redesign). The two power-down switches (0.5u/1u PMOS) sit at the right end of the vdd well beside XM7 and Cload, and en leaves them on Metal2 for the top edge, 9 um from the R chain and nowhere near sense or fb. Magic's extraction (`make pex`, 2026-12-23) puts 96.3 fF of wiring on sense (69.4 fF of it to the pair's common source and well, under the Metal2 strap that crosses the pair), 7.8 fF on fb, 7.7 fF on en (none of it to sense or fb) and 1816 fF on all nets.

![Drawn charge amplifier](doc/charge_amp_layout.png)

The picture is made from the GDS by `make layout-plot`.

Magic writes every finger as a device of its own, which makes the channel benches about ten times slower. For the channel, `make pex` merges parallel fingers of Magic's netlist into one device each (layout/merge_fingers.py) and keeps every wiring capacitor, and the channel's configuration simulates that netlist. The core's own configuration, signoff/charge_amp.toml, simulates Magic's netlist as written. The two agree on the transfer within 0.1%, but the merged core reads about 1 deg more phase margin and 6% more gain-bandwidth at tt, which comes from the kit model's gate capacitance for one finger against many (design notes).

## Results

The datasheet (doc/datasheet.md) gives every row in both views with its least, typical and greatest figure and the corner of each, and the curves. The table below holds the worst figure over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs), with en high. The extracted column is the `make test` of .ci/run on a clean clone of 2026-12-24, with the power-down switches in every block, in which both signoff/charge_amp.toml and signoff/gyro_readout.toml ended SIGNOFF PASS. In that run the charge amplifier is its extracted layout with merged fingers and the other four blocks are their schematics. The schematic column is `make schematic` of the same day, every block as its schematic. The column before is the extracted run of 2026-12-23 without the power-down.

| Row | Specification's limit | Extracted core | Schematic | Extracted, before | Where |
|---|---|---|---|---|---|
| Sensitivity, 2 pF parasitic | 5.096 to 7.644 mV/fF | 5.591 (6.588 greatest) | 5.595 (6.588) | 5.601 (6.528) | ss_cold (ff_hot) |
| Nonlinearity over ±10 fF | at most 1% FS | 0.014% | 0.013% | 0.024% | ff_hot |
| Sensitivity change, parasitic 0.5 to 2 pF | at most 2% | 1.73% | 1.77% | 1.73% | ff_hot |
| Offset, 3 sigma of 30 mismatch samples | within ±2 fF | 0.38 fF | 0.37 fF | 0.43 fF | ss_cold |
| Input-referred noise, 2 pF, 85 C, demodulated (.noise estimate) | at most 0.1 aF/rtHz | 0.0462 | 0.0476 | 0.0459 | tt |
| Supply current, 1.2 V, 27 C | at most 3.3 mA | 2.88 mA | 2.88 mA | 2.88 mA | tt |
| 20 kHz tone for ±10 fF, typical | 50.96 to 76.44 mV | 60.9 mV | 60.9 mV | 61.0 mV | tt |
| 20 kHz tone for ±10 fF, all corners | 50.96 to 76.44 mV | 55.7 mV | 55.7 mV | 55.8 mV | ss_cold |
| Charge-amplifier phase margin, 0.5 and 2 pF | at least 55 deg | 73.5 deg | 76.1 deg | 73.1 deg | ff_hot, 2 pF |
| Charge-amplifier GBW | at least 120 MHz | 448 MHz | 441 MHz | 449 MHz | ss_cold, 2 pF |
| Post-amplifier phase margin | at least 55 deg | 63.1 deg | 62.4 deg | 63.1 deg | ff_hot |
| Post-amplifier GBW | at least 220 MHz | 356 MHz | 356 MHz | 296 MHz | ss_cold |
| Inverting copy phase margin | at least 55 deg | 60.2 deg | 60.0 deg | 58.1 deg | ff_hot |
| Sallen-Key buffer phase margin | at least 55 deg | 75.7 deg | 75.7 deg | 75.7 deg | ff_hot |
| Bias start-up on a 1 us supply ramp | at most 5 us | 1.71 us | 1.71 us | 1.71 us | tt |
| Model sensitivity against the transistors | at most 5% | 0.43% | not run | 0.43% | ss_cold |
| Stretch: sensitivity with a 5 MHz carrier | 5.096 to 7.644 mV/fF | 5.219 mV/fF | 5.209 mV/fF, tt stopped | 5.236 mV/fF | ss_cold |
| Stretch: noise | at most 0.05 aF/rtHz | 0.0462, met | 0.0476, met | 0.0459, met | tt |

The core alone (signoff/charge_amp.toml, Magic's netlist as written, same run) has no DRC error, matches in LVS (26 devices and 8 ports, en and its two switches included) and keeps at least 74.0 deg of phase margin (ff_hot, 2 pF).

In the schematic run the 5 MHz transfer at tt stopped with a timestep too small at a clock edge, so signoff gives that row no schematic figure; the figure above is its ss_cold run, and the design notes give what is known of these stops. The thinnest margins are the parasitic change at ff_hot (1.73% against 2%), since the post-amplifier's 2.5 kOhm input loads the charge amplifier, and the inverting copy's phase margin at ff_hot (60.2 deg against 55). The supply current is 4.28 mA at ff_hot (extracted run, power_down bench with en high), where the specification sets no limit; the supply bench as schematic (`signoff sim signoff/gyro_readout.toml supply --corner ff_hot --schematic`, 2026-12-24 against the same command on 2026-12-23) gives 4.2721 mA there against 4.2754 mA before the power-down switches (−0.08%).

The project's own rows, in the extracted run: every loop figure holds at mean less 3 sigma of 30 mismatch samples at every corner (worst 59.6 deg, the inverting copy at ff_hot, and 344 MHz, the post-amplifier's gain-bandwidth at ss_cold), the commutator breaks before it makes by 72.5 ps or more (ff_hot), the bias starts from its zero-current state within 0.70 us (ff_hot), its core current ends between 6.00 uA (ss_cold) and 13.9 uA, its start-up gate ends at 0.5% of the supply or less, and every OTA signal-path device keeps at least 28.3 mV of saturation margin (the post-amplifier's cascode at ff_hot; 23.7 mV at ff_hot_wcs in `make crossings`).

### Power-down

en low turns the channel off: the bias core is held off with its start-up injector opened by a series switch, every RC-filtered mirror gate is pulled to vdd at its filter capacitor by a 0.5u/1u PMOS, the clock chain of the commutator stops with both transmission gates open, and the low-pass input and output are clamped to vss, so that no capacitor keeps a charge while off. The power_down bench holds +10 fF, runs the carriers and clk throughout, takes en low at 30 us and high again at 50 us, and takes the currents as means of that transient over whole carrier periods (extracted run).

| Mode | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Run (en high), supply current | 2.878 mA | 1.730 mA | 4.279 mA | |
| Power-down (en low), supply current | 0.100 uA | 0.005 uA | 2.64 uA | at most 1 uA at tt (project row) |
| Wake-up from en rising until out stays within 0.64 mV | 15.7 us | 24.3 us | 11.5 us | at most 50 us (project row) |
| Output after wake-up less output before | 0.013 mV | 0.012 mV | 0.006 mV | within ±0.64 mV (project row) |

While off at tt the start-up node kick sits at 1.195 V (the injector is opened in series, so kick may stay high), both NMOS gate drives of the commutator at 48 nV and both PMOS drives at 1.2 V, and out at 0.02 mV from vss. The wake-up is the low-pass settling from vss. A planted fault, tests/faults/startup_injector_ungated.patch (the injector's series switch left out, so XMS1 runs from pcore straight to nbias), draws 28.7 uA off at tt and is caught by the power_down_current row.

The Python model (model/, view: model) is built at each corner from block parameters alone, each OTA's gain from its loop bench, CI, R and the summing node from the charge-amplifier loop bench, the inverting stages' network ratios from their summing nodes, the low-pass from its own copy and the commutation instant from the gate drives, in the same run. It takes no closed-loop gain of the channel, and it predicts the transistor sensitivity within 0.43% (ss_cold), where the specification allows 5%. Its noise and offset also come from block benches: the charge amplifier's input-referred noise at the carrier's odd harmonics, the post-amplifier's and the inverting copy's at their outputs, the commutator and low-pass at 20 kHz, and each OTA's offset, the commutator's injection and the clock's coupling, carried to the output as the channel's noise estimate does. It predicts the channel noise bench's figure within 0.7% at every corner (0.04112 against 0.04086 aF/rtHz at tt, 0.03642 against 0.03617 at ss_cold, 0.04667 against 0.04642 at ff_hot, at each corner's temperature) and the channel offset bench's nominal offset within 0.007 fF (0.0245 against 0.0219 fF at tt, 0.1287 against 0.1318 at ss_cold, −0.1122 against −0.1186 at ff_hot). Driven with a 20 kHz ring motion carrying a 10 fF full-scale Coriolis modulation, it gives an SNR of 80.3 to 82.1 dB in a 100 Hz rate band over the corners, now from its own noise. With no phase correction of the drive's reference, the low-pass phase at 20 kHz (13.4 to 19.7 deg) reads 24 to 36% of the quadrature as rate. The datasheet and the design notes give the model's figures at each corner. A planted fault (tests/faults/post_amp_input_resistor_long.patch, the post-amplifier's input resistor drawn twice as long) takes the model's sensitivity out of the specification's window at every corner and is caught by a row of the project's own on it.

The noise figure is the demodulated estimate in three parts: the half difference of the post-amplifier's outputs folded from the carrier's odd harmonics, their half sum at 20 kHz, which holds the inverting copy's own noise, and the commutator and low-pass at baseband. The noise bench also prints each device group's share, and the design notes give that table before and after the redesign with the error budget's prediction beside each. The largest parts are the charge amplifier's input pair and the R chain (the specification's 2 MOhm at 85 C).

![Channel output at typical](doc/tone_tt.png)

The plot is the function bench at tt from the extracted run, drawn by `make datasheet`.

## Sign-off

`signoff run` simulates every bench of a configuration at every corner and holds each figure to the specification's locked limits. signoff/gyro_readout.toml (kind models) holds the channel rows with the extracted core, and signoff/charge_amp.toml (kind analog) holds the drawn core: DRC, LVS and its phase margin alone. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the channel is not signed off while any row stands there.

## Commands

Run the tests (pytest of the measurement code, the datasheet generator, the netlist merge and the error budget, then the layout, its extraction and the whole sign-off of every configuration in signoff/). This took 38 minutes in .ci/run on a clean clone on this machine's eight cores (2026-12-24), over CI's aim of 30 minutes. Of the simulation time in a run of 2026-12-23, the offset row's 93 mismatch transients took about 7800 CPU seconds, the transfer runs 2900, the parasitic runs 930, the function runs 700, the power-down runs 590 and the model bench 580:

    make test

Write the datasheet, doc/datasheet.md with its curves, from the runs that `make test` and `make schematic` leave in build/:

    make schematic
    make datasheet

The generator reads build/signoff/gyro_readout/spec (the extracted run, with the model bench's logs under model/) and build/schematic/spec, and stops with a message naming the file when one is missing or garbled. `python3 -m readout.datasheet --help` lists the folders that can be given instead of the defaults. The model's rate spectrum, doc/model_rate_spectrum.png, is drawn from the extracted run's model log at tt. `make model` runs the model bench alone at every corner.

`make plot` runs the channel at typical with ±10 fF of ring motion at 20 kHz and writes a plot of its output to build/channel_tt.png.

`make layout` draws the core, `make pex` extracts it for the channel, and `make schematic` runs every row with the core as its schematic. `make budget` prints the error budget's predictions (`make device_noise` runs the single-device bench whose figures it takes), `make crossings` runs the shortest benches at the crossings of the specification's ranges (also at the corners of crossings/gyro_readout.toml, slow transistors with fast passives and the reverse), and `make slow_ramp` runs the start-up bench on a 1 ms supply ramp at ss_cold and ff_hot (all outside CI).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the five blocks and the top level |
| layout/ | the layout script of the charge amplifier, its picture script and the finger merge of its extraction |
| benches/ | ngspice decks, one per bench, and the shared sensor and source include |
| readout/ | measurement code that turns the decks' wrdata files into figures, the plots and the datasheet generator |
| budget/ | the error budget |
| model/ | the Python model of the channel, its bench and its rate spectrum plot |
| tests/ | pytest cases, decks they run (tests/cases) and planted faults (tests/faults) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | a configuration of the project's own with the crossing corners |
| doc/ | datasheet (generated by readout/datasheet.py), design review, design notes, plots |
