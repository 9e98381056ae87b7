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

The table holds the worst figure over the corners tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs) from one `signoff run signoff/gyro_readout.toml` on the schematic. No block is drawn yet, so no figure comes from an extracted layout. The full table of that run is build/signoff/gyro_readout/spec/table.md.

RESULTS_TABLE

## Sign-off

The project needs `signoff`, the sign-off tool installed on the machine, and ngspice 45 with the IHP SG13G2 PDK under $PDK_ROOT. `signoff run` simulates every bench of signoff/gyro_readout.toml at every corner and holds each figure to the specification's locked limits (signoff/gyro_readout.limits.toml). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and the channel is not signed off while any row stands there.

## Commands

Run the channel at typical with ±10 fF of ring motion at 20 kHz and write a plot of its output to doc/channel_tt.png:

    make plot

Run the tests (pytest of the measurement code and the error budget, then the whole sign-off):

    make test

`make budget` prints the error budget's predictions, and `make crossings` runs the shortest benches at the crossings of the specification's ranges (outside CI). Python needs numpy, scipy, matplotlib and pytest (requirements.txt).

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
