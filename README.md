# gyro_readout

gyro_readout is a synchronous-detection capacitance readout channel for the sense electrodes of a MEMS vibrating-ring gyroscope, built as hard IP on IHP SG13G2 with sg13_lv devices. Two anti-phase 2 MHz carriers of 0.5 V drive the sense pair, whose common electrode is the virtual ground of a charge amplifier, so the 0.5 to 2 pF pad parasitic carries no signal charge. A post-amplifier gains the carrier by 10 and makes an inverted copy, a transmission-gate commutator picks one or the other with the demodulation clock, and a 100 kHz Sallen-Key low-pass leaves the baseband. Amplifier offset and 1/f noise enter after the sensor's modulation, so the commutator moves them to the carrier and the low-pass removes them. The output moves 6.37 mV per fF of capacitance difference about vcm (0.45 V) in the ideal case (0.5 V / 0.5 pF x 10 x 2/pi).

```
 carrier+ ──┤├ C+ ─┐
                   ├─ sense ─[charge_amp]─ ca_out ─[post_amp]─┬─ pa_out ──┐
 carrier− ──┤├ C− ─┘   │      CI 0.5p, R 2M     gain −10      └─ pa_inv ──┤ [demodulator]─ dm_out ─[lowpass]─ out
                      Cpar                                      unity copy  clk ─┘          100 kHz SK
 vcm 0.45 V ── all non-inverting inputs          [bias] ── pbias to every OTA
```

## Blocks

Each block is one hand-written SPICE subcircuit under cells/. The reason for each size is given beside the device.

| Cell | Ports | Circuit |
|---|---|---|
| bias | vdd vss pbias nbias | Beta multiplier on an rppd resistor with start-up. pbias is the gate of a PMOS diode at 10 uA per W=10u L=0.5u, driven from its own output branch. |
| charge_amp | vdd vss sense vcm out fb pbias | Two-stage Miller OTA with a common-centroid PMOS input pair. CI (one 0.5 pF cap_cmim) and R (one 2 MOhm rhigh) run from fb to sense. pbias is RC-filtered before both mirrors. |
| post_amp | vdd vss in vcm out fb out_inv fb_inv pbias | Gain −10 (10 kOhm and 100 kOhm rppd) and a unity inverter with its own OTA. |
| demodulator | vdd vss in in_inv clk out | Two CMOS transmission gates with long NMOS switches. out follows in while clk is high. |
| lowpass | vdd vss in out fb pbias | Unity-gain Sallen-Key at 100 kHz, Q 0.707, rppd and cap_cmim, PMOS-input Miller follower. |
| gyro_readout | vdd vss sense vcm clk out | Top level. Joins each amplifier's out to its fb with a wire. |

Every feedback block brings its OTA output (out) and the top of its feedback network (fb) to ports, so the loop benches can inject between them with every real load in place.

## Results

The table holds the worst figure over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs) from one `signoff run signoff/gyro_readout.toml` on the schematic, run on 2026-12-22, which ended SIGNOFF OPEN with the model row open. No block is drawn yet, so no figure comes from an extracted layout. The full table of that run is build/signoff/gyro_readout/spec/table.md.

| Row | Specification's limit | Worst | Where | View |
|---|---|---|---|---|
| Sensitivity, 2 pF parasitic | 5.096 to 7.644 mV/fF | 5.621 mV/fF | ss_cold | schematic |
| Nonlinearity over ±10 fF | at most 1% FS | 0.011% FS | ss_cold | schematic |
| Sensitivity change, parasitic 0.5 to 2 pF | at most 2% | 0.87% | ff_hot | schematic |
| Offset, 3 sigma of 30 mismatch samples | within ±2 fF | 0.67 fF | ss_cold | schematic |
| Input-referred noise, 2 pF, 85 C | at most 0.1 aF/rtHz | 0.0408 aF/rtHz | tt | schematic |
| Supply current, 1.2 V, 27 C | at most 3.3 mA | 2.18 mA | tt | schematic |
| 20 kHz tone for ±10 fF, typical | 50.96 to 76.44 mV | 61.4 mV | tt | schematic |
| 20 kHz tone for ±10 fF, all corners | 50.96 to 76.44 mV | 55.9 mV | ss_cold | schematic |
| Charge-amplifier phase margin, 0.5 and 2 pF | at least 55 deg | 69.2 deg | ff_hot, 0.5 pF | schematic |
| Charge-amplifier GBW | at least 120 MHz | 262.6 MHz | ss_cold, 2 pF | schematic |
| Post-amplifier phase margin | at least 55 deg | 62.0 deg | ff_hot | schematic |
| Post-amplifier GBW | at least 220 MHz | 257.8 MHz | ss_cold | schematic |
| Inverting copy phase margin | at least 55 deg | 62.6 deg | ff_hot | schematic |
| Sallen-Key buffer phase margin | at least 55 deg | 73.0 deg | ff_hot | schematic |
| Bias start-up on a 1 us supply ramp | at most 5 us | 0.96 us | ss_cold | schematic |
| Model sensitivity against the transistors | at most 5% | not measured: no model yet | | |
| Stretch: sensitivity with a 5 MHz carrier | 5.096 to 7.644 mV/fF | 5.213 mV/fF | ss_cold | schematic |
| Stretch: noise | at most 0.05 aF/rtHz | 0.0408 aF/rtHz | tt | schematic |

The project's own rows on the start-up bench: the bias core current ends between 5.75 uA (ss_cold) and 14.2 uA, inside its 5 to 20 uA window, and the start-up gate ends at 1.2% of the supply or less (schematic, same run).

![Channel output at typical](doc/channel_tt.png)

The plot is the function bench at tt on the schematic (`make plot`, which runs `signoff sim signoff/gyro_readout.toml function --corner tt`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, and ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT. `signoff run` simulates every bench of signoff/gyro_readout.toml at every corner and holds each figure to the specification's locked limits (signoff/gyro_readout.limits.toml). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the channel is not signed off while any row stands there.

## Commands

Run the channel at typical with ±10 fF of ring motion at 20 kHz and write a plot of its output to doc/channel_tt.png:

    make plot

Run the tests (pytest of the measurement code and the error budget, then the whole sign-off):

    make test

`make budget` prints the error budget's predictions, `make crossings` runs the shortest benches at the crossings of the specification's ranges, and `make slow_ramp` runs the start-up bench on a 1 ms supply ramp at ss_cold and ff_hot (both outside CI). Python needs numpy, scipy, matplotlib and pytest (requirements.txt).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | the five blocks and the top level |
| benches/ | ngspice decks, one per bench, and the shared sensor and source include |
| readout/ | measurement code that turns the decks' wrdata files into figures |
| budget/ | the error budget |
| tests/ | pytest cases, decks they run (tests/cases) and planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
