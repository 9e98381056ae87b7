# Design notes

Each design failure met on the way is kept here with its cause and its fix, followed by the runs made outside CI at the crossings of the specification's ranges. Figures name their run and view. The earlier notes describe the cells as they were when the failure was met, so some of their sizes and figures have since changed.

## Failures and fixes

### Bias start-up took 5 to 10 us with the mirror gates on the core

The first bias cell drove pbias straight from the core's PMOS diode. With 30 pF of mirror gates on pbias, the scratch start-up run (1 us supply ramp, tt) settled to 2% only after 5.1 us, and with 70 pF after 9.4 us. The beta multiplier's loop gain is close to one near its working point, so the pbias pole sets a slow approach. The fix is an output branch: three NMOS copies of the core current feed a diode of their own (W=40u L=0.5u), which is pbias. The same run then settles in 0.96 us at tt, ss_cold and ff_hot with 70 pF on pbias.

### Output copy of the bias current ran 26% high

The output copies sit at a drain voltage of about 0.75 V against 0.33 V on the core diode. At L = 1 um that channel-length modulation added 26% to each copy, so four copies gave 12.9 uA per 10 uA unit at tt. Three copies give 9.8 uA at tt, 5.5 uA at ss_cold and 15.1 uA at ff_hot (scratch .op, schematic).

### A missing start-up branch is not seen on a 1 us ramp

The first planted start-up fault tied the start-up pull-down to the wrong gate, and a second removed the start-up device. Both channels still started within 1 us on the ramp, because pcore lags the rising supply on its own junction capacitance and turns the PMOS mirror on. The start-up branch matters for slow ramps, which the bench does not make. The planted fault is therefore a start-up branch that never releases (pull-up drawn as a switch), which the bench catches through the working-current window.

### Wide PMOS fingers raised the threshold

The first charge-amplifier pair used PMOS fingers wider than 10 um, and the model's threshold climbed with finger width. Every PMOS finger is now 10 um or less (ng sets the count).

### The post-amplifier's tail bias ran away on rppd

A long rppd resistor in the RC filter of the tail's gate, a node that only drives gates, let the operating point run away to a wrong solution. The 100 kOhm filter resistor is rhigh instead.

### .noise stopped on a source without an AC value

The noise analysis names the positive carrier as its input, and ngspice stopped the run while that source had no AC magnitude. The carrier sources carry `ac 0.5`, which the .ac gain of the noise bench also uses.

### A carrier frequency of zero in the control block

The first noise and transfer decks stopped with a frequency of 0, because the carrier frequency did not reach the analysis lines of the control block. Each deck now reads it from a B source (fc) after `op` and hands it on through a control variable.

### The follower's headroom print sat in a loop bench

The first low-pass loop bench also printed the follower's |Vgs| and tail Vds at vcm + 80 mV, as bare node differences. These figures moved to a bench of their own (headroom), which prints for every OTA the saturation margin |Vds| − |Vdsat| of the pair and of the tail from the model's own saturation voltage, so a device that leaves saturation reads below zero.

### A dead bias read as settled

Taken against the run's own final value, a bias left at leakage current settles within the ramp, so the start-up row passed a dead channel (design review, case S1). The start-up measurement now accepts the final current as the working value only where it lies in the 5 to 20 uA window and the start-up gate has released; otherwise settle_us is the run's length, a lower bound that fails the row. The first version of that check ended the measurement with an error instead, which `signoff run` counts as no value rather than as a failed row, so the planted start-up fault was not seen as caught. Two rows of the project's own configuration (bias_working_current, bias_startup_released) print the window and the gate.

### The noise figure left out what the commutator folds

The first noise bench divided the density at the post-amplifier output at the carrier by the carrier gain (0.0406 aF/rtHz at tt, 85 C). The commutator multiplies by a square wave, so the baseband also receives the in-phase noise of both sidebands of every odd harmonic, weighted 8/(pi^2 k^2) in power, against a signal gain of 2/pi, and the commutator and low-pass add their own noise after the chopping. The noise bench now sweeps .noise over the odd harmonics up to 99 times the carrier and sums them until the density has fallen 20 dB, and at least to the 15th (49 at tt), and adds a .noise of the commutator and low-pass alone at 20 kHz. Their inputs are held at vcm through noiseless resistors of the post-amplifier's measured output resistance (58 ohm at tt), with the clock held high and low in turn. In a `signoff sim` of the noise bench at tt, 85 C, on the schematic with the bias as it then was: 0.0612 aF/rtHz folded, 0.0186 aF/rtHz at baseband, 0.0640 aF/rtHz in all. The carrier figure stays printed as carrier_noise_af_rthz. The stretch row (0.05 aF/rtHz) is missed on this definition.

### The lumped R read as a larger CI

The kit's rhigh model puts its body capacitance at its two ends. As one 2 MOhm device, R therefore carried none of the capacitance spread along its length, and at 2 MHz the channel read as if CI were about 9 fF larger. R is now eight series segments, in the netlist and in the drawing. In a scratch .ac run at 2 MHz (tt, schematic) the charge amplifier's gain moved from 0.9847 to 1.0036 mV/fF (+1.9%) and its phase from -177.17 to -177.31 deg, and the post-amplifier output from 9.726 to 9.913 mV/fF. Removing the charge amplifier's own estimated wire loads at the same time moved it by less than 0.01%.

### Mirrored PCells landed one finger width low

pya.DTrans with the mirror flag mirrors about the x axis before the shift, so a flipped device's diffusion sat one finger width below where the script assumed. Its gate contacts landed on the n-well tap strip, and KLayout's DRC reported Cnt.j, CntB and NW.d/NW.e errors. The placement helper now adds the finger width to the shift, so its y is always the lower edge of the diffusion.

### TopMetal1 next to the CI plate

The TopMetal1 strip from the sense via stack entered the top plate of CI 0.36 um from the MIM corner and left a 0.64 um notch against the plate. The deck wants TopMetal1 outside a MIM at least 0.6 um from it and TopMetal1 notches of at least 1.64 um. The strip now enters from the side as a plain rectangle, 0.6 um or more from every MIM corner.

### The via_stack PCell refuses string counts

The kit's via_stack PCell stops with a type error when vn_columns or vn_rows are given as strings. The layout script draws its own cut arrays instead.

### Magic's fingers made the channel ten times slower

Magic writes each finger of a multi-finger PCell as a device of its own, about 400 transistors for the charge amplifier. A loop bench of the channel took 18 s a run against 1.5 s on the schematic, and the transfer bench more than 20 minutes, which the CI time cannot hold with the mismatch rows. layout/merge_fingers.py merges fingers on the same four nets, model and length into one device with the summed width, junction areas and perimeters and ng set to the count, and copies every wiring capacitor. The channel benches run that netlist (the extracted key of its cell), and the core's own configuration runs Magic's netlist as written. The two agree on the transfer (6.2650 against 6.2705 mV/fF at tt) but not on the loop. In `signoff sim` runs of charge_amp_loop at tt on 2026-12-23 (bias as it then was), the merged core reads 69.6 and 76.5 deg and 363 and 367 MHz (0.5 and 2 pF), Magic's fingers 68.7 and 75.5 deg and 340 and 343 MHz. The transfer figures are `signoff sim` runs of the transfer bench at tt on the same day. In a two-device test at the pair's operating point, 80 single-finger instances carry about 9% more gate capacitance than one device with ng = 80, although their DC currents and gm agree exactly, so the difference is in the kit model's handling of one finger against many, not in the wiring. Both views are held to the phase-margin row at every corner.

### Three slips in the noise deck's control block

The first demodulated noise deck stopped three times before it ran. A .noise sweep of more than one point leaves its integrated-noise plot current, so the spectrum vector was not found until the deck selected the spectral plot (setplot noise1). A vector made with let in the operating-point plot is gone once a later analysis makes its own plot, so the supply value for the held clock is now kept in a control variable. And {vdd} is not expanded inside the control block. With both clock states given properly, the held-high and held-low densities come out equal, as the two paths are symmetric.

### The headroom bench could not find the extracted pair

The headroom bench probes the charge amplifier's pair and tail by their schematic names, and the first merged netlist named its devices by number, so `make crossings` stopped at its first bench. The merge now gives each merged device the name of the first schematic device on the same nets and length (XM1A stands for XM1A and XM1B together), and names dummies XD with a number.

### One offset sample stopped at a clock edge

In the first whole run with the extracted core, sample 30 of the offset row at tt stopped with a timestep too small at 37.001 us, the end of a clock edge, with the trouble at a node between two rppd segments of the low-pass. It stopped there in every rerun of the same deck. The same deck runs through with a 1 TOhm rshunt on every node, and also with the largest step cut from 5 ns to 4 ns. The configurations now set rshunt=1e12, which takes 0.5 pA from a node at 0.45 V and adds no visible noise, so that every bench gets the better-conditioned matrix. The offset of that sample is 0.17 fF.

### Lengthening the NMOS core alone left the unit current at 5.6% sigma

The first bias cell gave a unit-current sigma of 8.2% in 30 mismatch samples at ss_cold (bias_unit bench, a 40-unit PMOS copy of pbias). A 20u/4u NMOS unit, 16 times the area, took it only to 5.6%, because the 10u/0.5u PMOS mirror of the core ran in weak inversion, where a threshold offset moves the current most, and gave 5.5% on its own. The mirror is now 20u/8u in strong inversion (gm/Id 6.3) and adds 0.6%. With a 25u/5u NMOS unit, five output copies and a six-unit pbias diode the sigma is 1.75% at ss_cold (1.30% at tt), and the supply current's sigma at ss_cold went from 7.95% to 1.56%. The post-amplifier's gain-bandwidth at ss_cold went from 206 to 264 MHz at mean less 3 sigma. The bias cell draws 75 uA at tt, up from 57 uA.

### The start-up gate stayed half on at ss_cold after the resize

The longer core devices leave nbias near 0.33 V at ss_cold, where the 4u XMS3 could not overcome the weak pull-up, and kick sat at 0.54 to 0.65 V, so XMS1 kept feeding current into the core. XMS3 is now 20u wide and kick ends at 3 mV at ss_cold across the mismatch samples.

### Without the injector the zero-current state does not hold at ff_hot

The zero-state bench holds nbias, rsrc, pcore and pbias at their zero-current values for the operating point and releases them at t = 0, with kick left free (it starts at 1.195 V at tt). With XMS1 deleted the core stays below 0.04 uA for 10 us at tt and ss_cold, but at 85 C leakage alone starts it in about 1.9 us. The planted fault is therefore caught by the zero-state row at tt and ss_cold only, as its header says. The same fault still starts on the 1 us ramp at tt, in 4.2 us.

### The larger core starts more slowly on the ramp

Settling on the 1 us supply ramp went from 0.96 us to 1.71 us at tt, inside the 5 us of the specification.

### The loop sweeps started on the slope of the OTA gain

The loop benches swept from 10 kHz, which is past the first pole of some OTAs (charge_amp_loop, post_amp_loop and lowpass_loop with `signoff sim`, extracted core, 2026-12-23). The charge amplifier's OTA gain falls 0.7 dB between 10 and 100 kHz, the inverting copy's 1 dB, and the low-pass follower's first pole sits near 4 kHz. A DC gain read at 10 kHz would have fed the error budget a low gain without a warning. The DC gain is now read at the first point of the sweep only where the gain moves less than 1% over the first decade, and otherwise the bench fails. The charge-amplifier and post-amplifier sweeps start at 100 Hz and the low-pass sweep at 10 Hz. Phase margins and gain-bandwidths did not move.

### The model's commutator switched on the time grid

The first model took the square wave's sign at each sample (model view, pytest cases of tests/test_model.py). Each edge then fell on the grid, half a sample late on average, which at 64 samples a carrier period is 2.8 deg of extra lag. With 15 deg of carrier lag the model read 1.2% high or low against the closed form (2/pi) cos(lag), depending on the lag's sign. Each sample of the square wave is now its mean over the sample's own step, and the time-domain model agrees with the closed form within 0.1% (pytest).

### The model's baseband low-pass bent the ring frequency

The rate records run at 400 kHz (model view, the rate-figure case of tests/test_model.py), where the bilinear map of the 100 kHz low-pass puts its corner at about 85 kHz. The quadrature leak then read 29.7% where the analog filter gives 29.5%. The map is now matched at the ring frequency, so the phase at 20 kHz is the analog one.

### The datasheet set the model's noise and offset beside the wrong rows

The first datasheet put the model's noise and offset in the model column of the noise and offset rows. The model's noise is the noise bench's at each corner's own temperature, while the row is taken at 85 C only, and its offset is the nominal one, while the row is three sigma of 30 mismatch samples. Those two figures now stand only in the model's own table, under names that say so.

### The datasheet judged the rows itself

The first datasheet generator held each figure of values.csv to the row's min and max to say which rows were met, a second judge beside signoff's own. The generator now takes met or not from the status column of each run's table.md, which signoff writes, and fails when a row with figures has no status there (pytest cases in tests/test_datasheet.py).

### The noise figure left out the inverting copy

The demodulated figure took the post-amplifier's output alone, but the commutator output is sq (pa_out − pa_inv)/2 + (pa_out + pa_inv)/2 for a square wave sq of ±1. The half sum reaches baseband as it is, and it holds the inverting copy's own noise at half weight, most of it 1/f noise of its pair and mirror at 20 kHz. The noise bench now takes .noise of both halves through noiseless B sources: the half difference at the carrier's odd harmonics, folded as before, and the half sum at 20 kHz. In `signoff sim signoff/gyro_readout.toml noise --corner tt --at temp=85` on the extracted core before the redesign, the half sum gave 0.0088 aF/rtHz and the figure rose from 0.0624 to 0.0631 aF/rtHz.

### A model fed with the channel's own carrier gains

The first model solved CI and R from the charge amplifier's carrier gain in the channel and took the post-amplifier's and the inverter's closed-loop gains from the same run, so its sensitivity repeated the channel's own .ac gain (design review, D1). It now takes block parameters only. CI, R and the rest of the summing node come from v(fb)/v(sense) of the charge-amplifier loop bench at 0.5 and 2 pF, which is (Yf + Ynode)/Yf with the loop opened, and each OTA's gain at the carrier comes from its loop bench as the loop gain over the network's share of v(fb). The post-amplifier and the inverter's network ratios Y1/Y2 come from their summing nodes, driven once from the feedback side (the loop bench's voltage injection) and once from the input side (a current into the stage's input), because each run gives one equation in Y1/Y2 and Ys/Y2. The channel's carrier gains are still simulated, and the model is only compared with them. In the model bench at tt before the redesign (`signoff sim signoff/gyro_readout.toml model --corner tt`), the model read 0.57% under the transistors, where the echoing model had read 0.09%.

### The inverter's loop gain does not follow from its own network

In the same model run the inverter's predicted loop gain, its OTA gain times Y2/(Y1 + Y2 + Ys), came out 35% under the loop bench's, while the gain stage's agreed within 2%. With the inverter's loop opened, its 1 V of injection reached the gain stage's output as 10 mV at 2 MHz, half the voltage on the inverter's own feedback side. The two OTAs share the filtered gate of their output current sources (bias_load), and the swing of the inverter's output couples into it through the gate-drain capacitance of its load device. In an .ac run of the same loop bench with only the inverter's injection, bias_load moved 22 mV per volt at pa_inv. The OTA gain that the model takes is the loop gain over the network's share, which counts that second path as the OTA's own. The inverter's closed-loop gain still agrees within 0.3%, because its loop gain is about 35 dB. The coupling belonged to the cell, not to the model. The reworked post-amplifier gives the inverter's load gate a filter of its own (a later note), and the inverter's predicted loop gain now agrees within 2.2% at every corner.

### The budget's tail term read a third of the bench

The first budget of the demodulated noise took the tail path as the charge of the input device's gate (0.44 pF) times the swing of the common source. It gave 0.0046 aF/rtHz where the noise bench's tail group read 0.0132. An .ac current into the common source (tail) of the extracted core at tt, 85 C, put 331 V per A on ca_out with 126 V per A on the tail, which is the charge of 1.29 pF on sense per volt of the common source, three times the gate. The budget now takes that run's figure as the tail coupling and gives 0.0136 aF/rtHz. We have not traced the rest of the path. The pair's drain junctions sit in its own n-well on the common source and are a likely part.

### Single-device noise in a control block

The first device_noise bench indexed the noise vectors of a one-point sweep, which ngspice keeps as scalars, and stopped with "indexing a scalar". The vectors are used whole now.

### Clock coupling into the summing node

channel_wires now carries 0.05 fF from clk to sense, a floorplan estimate until the top level is drawn (clk comes in beside the demodulator and crosses sense once over a vss shield). To see its weight, one offset sample at tt was rerun by hand with 1.05 fF in its place: the offset went from 0.0001 fF to 1.754 fF at the same sensitivity, so each fF of coupling reads as 1.75 fF of offset, always of one sign. The 0.05 fF of the estimate therefore adds about 0.09 fF.

### The clock coupling read as gain in the noise bench's transient

With the clk-to-sense coupling in channel_wires, the noise bench's transient gain came out 6.8% above its .ac gain (`signoff sim signoff/gyro_readout.toml noise --corner tt --at temp=85`, with the redrawn charge amplifier). A transient without the imbalance showed why: 76 uV at the carrier on ca_out, which is the clock's 0.76 V fundamental through 0.05 fF onto CI, and 0.74 mV on the half difference. The .ac gain does not see it, because the clock is no .ac source. The transient gain is now the carrier tone with the 1 fF imbalance less the tone without it, and the two agree within 0.04%.

### The old tail filter dominated at 2.4 times the tail current

The first charge-amplifier cut at 2.4 times the pair current kept the 84 um rhigh and the 120u/5u MOS capacitor of the tail filter. Their noise is multiplied by the tail's gm, which grows with the current, so the rhigh gave 0.0155 and the capacitor's own channel noise 0.0148 aF/rtHz, and the tail group rose from 0.0132 to 0.0243 (noise bench at tt, 85 C, schematic). The tail is now 1860u/1u, whose own 12 pF of gate joins the filter, with a 168 um rhigh and a 960u/1u capacitor of short fingers, which puts the filter near 16 kHz. The group fell to 0.0068. Gate leakage through the longer rhigh lowers the tail current by about 2%.

### A mirror at gm/Id 4.8 took the pair out of saturation

A 50u/3u mirror in the charge amplifier raised its Vgs and the pair's drains, and the pair's saturation margin at ff_hot with 1.08 V fell to −0.029 V (headroom bench). The mirror is 80u/3u, at gm/Id 6.1, which leaves 0.085 V.

### The 2.5 kOhm load takes the charge amplifier's DC gain

With the post-amplifier's input at 2.5 kOhm, gm5 of the second stage sets the charge amplifier's DC gain. At 350 uA in the second stage the DC gain at ff_hot fell to 40.8 dB and the parasitic change to 2.75%, over the specification's 2%. A pair at L = 0.18 to 0.2 um gave the least noise but its gds cut the DC gain too (1.91% and 2.05% at ff_hot). The pair is at 0.22 um, XM5 at 90u/1.5u and the second stage stays at 472 uA. A 120u/2u XM5 moved the output pole down and the phase margin at ff_hot, 0.5 pF fell to 61.5 deg, so XM5 is 90u/1.5u with Rz at 800 Ohm, about 78 deg. The parasitic change is now 1.73% at ff_hot (parasitic bench), the thinnest margin of the channel.

### The tail current ran over its budget twice

A 2400u/1u tail drew 1171 uA, because its L of 1 um against the 0.5 um pbias diode breaks the plain W/L ratio, and the tail current also moved by about 5% when the filter changed, through gate leakage times the filter resistor. The tail is 1860u, 961 uA at tt.

### LU.a on the first redrawn core

KLayout's DRC (`signoff run signoff/charge_amp.toml --only drc,lvs`) found six PMOS points more than 20 um from a well tie in the taller vdd well. A third ntap strip between the third and fourth rows cleared it.

### The inverter's loop broke on a shared load gate

With 5 kOhm inverter resistors, the shared bias_load gate (see the earlier note on the inverter's loop gain) carried enough of out_inv into the gain stage that at ff_hot the inverter's loop gain had +163 deg of phase at 1 MHz and the margin read 414 deg (post_amp_loop). The lower Rin fed that path back into sum_inv more strongly than Rfb did. The inverter's load gate now has its own filter (XRbias_inv, XCbias_inv).

### A long mirror cut the post-amplifier's gain-bandwidth

A 40u/2u mirror in the gain stage took its gain-bandwidth from 328 to 211 MHz at tt, from the mirror pole. The mirror is 30u/1.5u. An inverter drive at the long mirror's L (80u/2.5u, 1.5 pF on stage1_inv) left 49.5 deg of margin at tt, so the drive is at 1 um with its W set for the mirror's Vgs.

### The heavier feedback network put the post-amplifier's mirror in triode

With 25 kOhm of feedback and the 5 kOhm inverter input on its output, pa_out/ca_out fell from 9.84 to 9.53 and the OTA's DC gain from 59.6 to 53.9 dB, because the mirror sat in triode under its cascode. A longer cascode-bias diode and a drive at higher Vgs saturate the mirror again (+2 dB).

### The 5 MHz stretch row at ss_cold

A first post-amplifier cut gave 5.070 mV/fF with a 5 MHz carrier at ss_cold against 5.096, from the lag of the inverter and the gain stage. 5 kOhm inverter resistors, Cc_inv of 0.72 pF and a smaller lead capacitor give 5.24.

### The planted resistor fault crashed the noise estimate

With the post-amplifier's input resistor doubled (the planted fault), a cut with Cc of 0.79 pF widened the loop band so far that the model bench stopped with "the density has not fallen 20 dB by harmonic 99" at tt and ff_hot, which signoff counts as no value rather than as a missed row. Cc of 1 pF with an 85 fF lead capacitor folds 83 to 87 harmonics under the fault, and the fault now misses model_sensitivity as it should.

### The first follower cut lost margin and headroom

A 160u/2u follower pair on a 20 uA tail with a 10/10 mirror and the old Cc gave 57.8 deg of margin at tt and 53.4 at ff_hot (lowpass_loop), and the follower's tail margin at vcm + 80 mV fell to 0.022 V at ss_cold and 0.010 V at ss_cold_bcs (headroom bench). The pair's gm had doubled with Cc unchanged, the mirror pole had come near crossover, and the L = 2 um pair at W/L 80 ran at twice the current density. Cc is 5.4 pF, the mirror back at 6u/6u and the pair 360u/1.5u at W/L 240. A 6u/8u mirror with an 8u XM6 also cost margin (69.4 deg at ff_hot), because XM6, sized for zero offset, then ran at lower gm.

### A cross-coupled non-overlap latch found a false operating point

The first break-before-make commutator used a cross-coupled NAND latch. Under the project's rshunt of 1 TOhm its operating point converged to a false state, gate_p_in at 1.25 V on a 1.2 V supply with 52 uA flowing into the supply. The same deck without rshunt was correct. The drives now come from an open delay chain with no feedback, so the DC state is set by clk alone.

### Break-before-make gaps on the commutator

A PMOS drive taken through an inverter from the slow NMOS gate lagged 93 ps and left an overlap of 2 ps at tt (demodulator_overlap), so each PMOS drive now comes from the enable through two light inverters (gap 85 ps). 28u NMOS switches, for Ron margin at ss_cold_bcs (24u gave 0.91% of the 86 kOhm Sallen-Key resistor there), cut the ff_hot gap to 46 ps through the heavier NMOS gate, and 4u/8u NMOS drivers restored it to 63 ps. Moving the make taps to equalise the two edges' mean delays made the gaps uneven (27 ps on the falling edge at ff_hot), so the gaps are kept equal and the delay skew of up to 46 ps at ss_cold is left. The wider switches also cost the inverting copy about 2 deg of margin at ff_hot.

### Runs stopped at clock edges in the sensor model

With every block redesigned, the parasitic bench at ss_cold stopped with a timestep too small at 40.25 us, a clock edge, with the trouble reported at the carrier node carp (`signoff sim ... --samples 0`). By hand the same deck ran through with the largest step cut from 5 to 4 ns, with rshunt of 10 GOhm, or with abstol of 0.1 pA. abstol went into the configurations first, and the next whole run stopped the 5 MHz transfer at ss_cold in the same way at 71.5 us. The sensor model then held each charge in pC across 1 pF instead of in C across 1 F, where it had sat at about 1e-13 V, and both decks ran, but `make schematic` stopped one offset sample at ss_cold (sample 20) at 33.25 us, again at carp. Every fix by hand moved the failure somewhere else, so the sensor is now a plain 0.1 pF capacitor for the fixed part of each electrode, with only the imbalance formed as a charge on the auxiliary node. That is the same circuit, and the three decks that had stopped all run through with it and without abstol.

### The low-pass kept a charge while off

With only the output clamped, both commutator gates open and the follower off, the low-pass's inner nodes (dm_out, mid and inp) had no DC path left. Pulling out from 0.51 V to vss coupled them down through C1, and they then held about a third of their charge, 0.154 V on inp at tt after 20 us off (power_down, schematic). A second clamp, 0.5u/1u, now holds the low-pass input at vss too, and inp falls to 3.8 mV by the end of the off time. The clamp sits on dm_out, which a closed gate drives from the post-amplifier's low output resistance while the channel runs, so its leakage costs nothing there. Wake-up at tt went from 17.0 to 16.1 us.

### The commutator's ripple was wider than the wake-up band

The output carries 1.86 mV peak to peak of ripple and clock spikes at twice the carrier at tt (power_down, schematic), against the 0.64 mV band of the wake-up row, so the raw waveform never stayed inside it. The wake-up is taken on the output averaged over each carrier period, which is the baseband level that a following converter reads. The final level is the mean of the run's last 5 us, and the run goes on 60 us after en rises, so that a slow wake-up cannot hide in the end window (a pytest drifts the output and reads the late settling it gives).

### Windows that touched the en edges

The first cut of the power-down measurement ended its off-current window at en's rising crossing. In the pytest with a known answer, the 2 ns of running current inside the window read as 0.68 uA instead of 0.1 uA. Every window before an en edge now ends one carrier period short of it.

### No cascode bias could hold the post-amplifier's mirror saturated

Read device by device, the post-amplifier's mirror was already 1.4 mV into triode at tt, and at ff_hot XMmirror sat 9.6 mV and XMcas_mirror 75 mV below saturation (headroom, schematic), which the old headroom bench could not see because it read only pairs and tails. A sweep of an ideal source on the cascode gate found no working value at any of the three hot corners, because the mirror's and the cascode's saturation voltages added up to 0.56 V at ff_hot against 0.48 V on stage1, and stage1 barely moves over the corners. The mirror is now short and narrow (16u/0.3u), so that its Vgs less its saturation voltage leaves room for the cascode on the diode side, and the cascodes are wide and short (240u/0.3u, gm/Id 22 at tt). The bias became a diode copy of the cascode on a triode foot (XMcas_foot, 0.5u/0.6u) whose drop follows the mirror's saturation voltage from 0.17 V at ss_cold to 0.30 V at ff_hot. A lone diode of any size or current rose too far at ff_hot, and a longer foot lost the temperature tracking and failed at tt and ss_cold by up to 39 mV. Every signal-path device now keeps at least 23 mV (ff_hot_wcs, schematic run of the redesign; 23.7 mV with the extracted core in the crossings runs below). The smaller mirror moved its pole from about 420 MHz into the GHz, so the gain-bandwidth rose 27 to 38% at the same Cc, and the post-amplifier's share of the noise went from 0.0070 to 0.0088 aF/rtHz.

### The worst margin was lost at the second operating point

The headroom deck first kept its running least margin in a vector, and the follower's second .op at vcm = 0.53 V started a new plot, which dropped it. The deck now prints each margin only, and readout/post.py picks the least of the named devices, failing if one is missing.

### The model's noise runs saved nothing

In the first block noise deck a save list made for the transient left the .noise runs before it with no data ("no data saved for Noise analysis"). The transient now comes last in that deck.

### CI and R fall apart at high harmonics

Refitted at each harmonic from the step between the two parasitics, R came out negative from about the 25th harmonic up. The model keeps the carrier's CI and R and takes only the rest of the summing node from the ratio at each frequency. Its charge-amplifier transimpedance then matches the block bench within 0.17 to 0.31% at the carrier.

### A drawn core without en could not be extracted

With en in the charge amplifier's schematic and not yet in its layout, `make pex` stopped with "the port en has no label on a drawn shape". The two switches and the en label went into layout/charge_amp.py together, and the baseline for the comparison was extracted in a scratch copy with the old schematic.

### Three-high gate enables slowed every channel run

The first power-down commutator put en into both gate enables as a third series input. The channel benches then ran about 12% slower (one offset run at tt, 77 s against 69 s with the earlier commutator, two runs side by side), and the whole sign-off's offset bench went from 6152 to 7822 CPU seconds. en now gates the first clock buffer and the second delay stage instead. With the chain stopped, clk_buf is low, which opens the in gate, and delay2 is held high, so delay3 is low and the in_inv gate opens too. Both gates open while off (gate drives within 50 nV of their off levels at tt, power_down, extracted core), the gate enables keep their two inputs and their timing, and the smallest break-before-make gap is 72.5 ps at ff_hot (63.1 ps before en). The offset run at ss_cold is still about 11% slower than before the power-down (78.5 s against 70.4 s, side by side).

### The carrier node stopped runs again with en in place

With the power-down switches in place, `make schematic` stopped offset sample 30 at ss_cold with a timestep too small at 43.5 us, a clock edge, with the trouble at carp once more. abstol of 0.1 pA moved the stop to sample 10 at 25.0 us, so it was taken out again. The carrier nodes had no capacitance to ground of their own, and a real sensor's drive electrode sits on a bond pad, so the bench now puts 0.5 pF from each carrier node to ground: with the 50 Ohm drive a 25 ps pole, 0.03 % of a carrier period and the same on both carriers. Samples 10 and 30 ran through with it by hand, and the whole extracted run of `make signoff` passed with it (31 of 31 rows and the four faults), but `make schematic` then stopped the 5 MHz transfer at tt (schematic) at 103.1 us, at carp again.

Tried on that deck and on the two samples, run by hand: itl4=40 (more Newton iterations a step) changed nothing. A 10 Ohm noiseless resistor in series with each 1 pF charge capacitor of the sensor model let all three run, but the next whole runs stopped offset sample 19 at ff_hot (schematic) and sample 25 at tt (extracted) in the same way, and on sample 25 every other change tried (no clk-to-sense coupling, no F sources, method=trap, no rshunt, a 4 ns largest step, the pad) let it run. Each stop is the same on every rerun of its deck, sits 0.3 to 0.4 ns into a 1 ns clock edge, and hits about one transient in a hundred and fifty; every change to the numerics moves it to another deck. ngspice names the first node of the matrix that fails to converge, and carp is the first node that no source holds, so the name does not locate the cause, which is still open. The bench keeps the pad capacitance, which is physical and with which the extracted sign-off run passes whole, and not the series resistor. The 5 MHz transfer at tt has no schematic figure in this state.

### The stops moved when the blocks were drawn

With the wire loads gone from the four schematics that are now drawn, `make schematic` of 2026-12-24 stopped two other transients in the same way: the 5 MHz transfer at tt at 9.90 us and the power-down run at tt at 106.75 us, both 0.4 ns into a clock edge with the trouble reported at carp. The all-extracted `make signoff` of the same day ran every one of its transients through. The transfer deck, rerun by hand from its folder, stopped at the same 9.90043 us. trtol=1, a 0.5 ns largest step, method=trap and the deck without its clk-to-sense coupling each ran past that instant; those runs were ended there, so they show only that the stop moves. The cause is still open, and the schematic column has no figure at tt for the 5 MHz row and the three power-down rows.

### The merged post-amplifier reads more phase margin

The post-amplifier's phase margin at ff_hot is 65.5 deg in the channel, on the merged extraction, and 62.5 deg on its own configuration, on Magic's netlist with one device a finger (62.8 deg on the schematic, 62.4 deg with the old wire loads in a scratch run of the block bench). The charge amplifier showed the same effect at about 1 deg, where a two-device test found about 9% more gate capacitance on 80 single-finger instances than on one device with ng = 80 ("Magic's fingers made the channel ten times slower" above). Both pairs of the post-amplifier have 20 to 48 fingers a half. The post-amplifier's difference was not traced further. The channel's rows are judged on the merged netlists and the locked block rows on the unmerged ones, so the post-amplifier's locked rows hold on the more pessimistic netlist.

### The datasheet called a stopped run not run

When the schematic 5 MHz transfer at tt stopped, signoff gave the row no figure at all in that run, and the datasheet printed "not run" for a run that had been made, and left it out of the list of rows without a figure because that list skipped the stretch rows. An empty cell now gives signoff's own status where that run's table.md says "not measured", and the stretch rows join the list (tests/test_datasheet.py, both views).

### Neighbouring drops shorted the bias's nets

The first bias layout took every terminal of its small start-up and power-down devices down to the channel tracks on Metal3, each drop beside its bar. On the 0.5u and 2u devices the gate drop and the drain or source drop of one device overlapped, and the vss drop from the middle tap landed on the pcore drop. DRC sees no fault in an overlap of one layer, so only LVS found it (`signoff run signoff/bias.toml --only drc,lvs`, 2026-12-24: "the ports vss and pbias are shorted", and the same for nbias and en). Each terminal now leaves its device at a column of its own: the gate bar is carried out to the right of the device, the outer bar to the left, and the inner bar drops where it is. A Metal3 notch of 0.07 um between two such drops on the 1.6 um XMOFF_NBIAS (M3.b) was the one DRC error of the same cut.

### The bias tracks coupled en into kick

The seven Metal2 tracks between the bias's start-up row and its PMOS row first ran the whole width of the channel, 107 um each on a 0.8 um pitch. Magic put 16.7 fF between en and kick and 16.7 fF between kick and pcore (`signoff extract signoff/bias.toml bias`, 2026-12-24). Each track now runs only between its outermost drops, which leaves 12.7 fF and 12.0 fF in the same extraction. kick only moves at start-up and en only at power-down, so neither coupling reaches a row, but the longer tracks bought nothing.

### A single short finger had no room for a gate contact

The shared mos() helper ends the gate fingers in a poly bar as wide as the fingers. For one finger of L 0.13u that bar is 0.13 um wide, too narrow for a 0.16 um contact with its enclosure. It was met in the bias's switches and the low-pass's en inverter. The helper now widens a bar under 0.36 um about its centre, which leaves every earlier block's GDS unchanged (the charge amplifier's was compared shape for shape).

### The post-amplifier pair's outer halves were too far from a well tie

With n-well ties only at the ends and the centre of the gain stage's ABBA pair, the outer halves (19 um wide) were 20.8 um from a tie, and DRC gave two LU.a markers (`signoff run signoff/post_amp.toml --only drc,lvs` on the first cut, 2026-12-24). A tie now sits between each outer and inner half, which makes the pair 3.2 um wider.

### A MIM bottom plate left floating

The first post-amplifier layout had 28 nets against the schematic's 27 in LVS (the same command): the bottom plate of Ccas, on Metal5, was tied to nothing. A via stack and a Metal5 strap now take it to the vss strap beside XMdrive.

### Two overlaps seen only in the picture

In the first post-amplifier cut Cc overlapped the end of the gain pair, and Clead_inv's plate overlapped the bottom heads of the gain resistor row. Neither was a DRC or LVS fault, because a MIM plate over a device is legal and nothing was joined. Cc was moved up, and Clead_inv was lowered 1.1 um so that its edge sits over the quiet vcm track.

### Dummy resistors took the schematic's names

The finger merge named each extracted resistor after a schematic resistor of the same size, first on the same nets and then in order. The drawn arrays' shorted dummies then took real names (in the post-amplifier's extraction XR2_0, XR2_1, XR2_8 and XRin_1 were dummies, and XR2_3 was really Rfb_0). The netlist was right, but the names were misleading. A resistor with both ends on one net is now a dummy named XDR, and a unit that shares an end net with a schematic resistor takes that name first (tests/test_merge_fingers.py).

### The schematic faults no longer reached the drawn channel

Three planted faults changed the bias's schematic and one the post-amplifier's. Once both blocks run from their extractions, a change to the schematic alone reaches no channel bench. Each of these faults now changes the layout script and the schematic alike, as a sizing slip of the designer would, so LVS still matches and the row that the fault aims at must catch it, and its build remakes that block's extraction (`make pex BLOCKS=bias`). The post-amplifier's input resistor is now half the unit's width rather than twice its length, because a longer R1 would have run into the gain pair above it.

### Fault builds that started together broke each other's PCells

The clean-clone .ci/run at 2ec796c failed the channel's faults check although its 31 rows passed: all four fault builds stopped in `make pex` with "No such file or directory: .../sg13g2_pycell_lib/ihp/via_stack_code.py". The file is there. The kit's PCell library preprocesses each of its modules into the temporary folder under a fixed name, loads it and deletes it, and signoff builds the faults at the same time, so one script deleted another's copy before it was loaded (the library's trace then names the original module). The run at 3a8164f had passed by chance. Eight copies of layout/bias.py started together failed three times in eight with the old helpers. layout/draw.py now gives each script a temporary folder of its own before it loads the library, and the same eight passed eight times in eight (bias, and again for the post-amplifier), with the same GDS shape for shape. The four fault builds, started together in patched copies, all passed.

### CI time with every block drawn

The clean-clone .ci/run of 2026-12-24 at 3a8164f took 2638 s, against 2455 s with the charge amplifier alone drawn. The channel's rows took 2156 s and its faults 378 s. Summed from the run folders, the offset row's 93 transients took about 7650 CPU seconds (7800 before), the transfer runs 3010 and the three loop benches with their mismatch samples 1290. The drawn blocks cost little in the channel benches: by hand, one offset sample at tt took 275 s with all five extracted against 226 s with the charge amplifier alone, four decks side by side on a loaded machine. Running bias, demodulator and low-pass beside the channel, rather than after it, saves their two to three minutes. Nothing was cut to meet the 30-minute aim.

## Wiring on the sensitive nets

These are sums of Magic's wiring capacitors on each net (layout/wiring.py on build/extracted/BLOCK.spice, `make pex` of 2026-12-24), with the largest shares. Much of it is the devices' own gate, source and drain overlap that Magic counts as wiring, so the figure is larger than what the routing adds.

| Block | Net | Wiring | Largest shares |
|---|---|---|---|
| charge_amp | sense | 96.3 fF | tail 69.4, mirror 11.6, vss 8.2 |
| charge_amp | fb | 7.8 fF | vss 5.7, sense 1.7 |
| post_amp | sum | 58.4 fF | tail 41.1, mirror 8.9, vss 4.4 |
| post_amp | sum_inv | 53.3 fF | tail_inv 35.8, mirror_inv 6.8, vss 5.2 |
| post_amp | out | 61.3 fF | vdd 29.7, vss 14.9, bias_load 10.6 |
| post_amp | out_inv | 36.4 fF | vdd 17.8, vss 10.2, bias_load_inv 5.7 |
| post_amp | fb, fb_inv | 12.2 fF, 12.2 fF | vss 8.0 and 8.1 |
| lowpass | mid | 101.2 fF | vss 48.6, fb 29.2, inp 23.2 |
| lowpass | inp | 188.5 fF | tail 92.5, vss 45.8, mid 23.2 |
| lowpass | fb | 309.5 fF | vss 154.6, tail 98.0, mid 29.2 |
| lowpass | x2 | 49.3 fF | inp 15.2, tail 13.9, vss 12.7 |
| demodulator | in, in_inv | 3.9 fF each | out 1.8, gate_n 1.0 |
| demodulator | out | 10.5 fF | gate_n_in 1.9, gate_n_inv 1.9, in 1.8, in_inv 1.8 |
| demodulator | gate_n_in, gate_n_inv | 10.4 fF each | vss 5.5, out 1.9 |
| bias | pbias | 71.9 fF | nbias 42.4, vdd 13.0, vss 11.8 |

The summing nodes carry most of their wiring to the common source of their own pair (sense to tail, sum to tail, sum_inv to tail_inv), where the Metal2 strap that joins the outer gates crosses the pair's source bars. That capacitance is bootstrapped by the pair, so it costs far less than the same capacitance to ground would. The post-amplifier's routing adds about 8 fF on sum and 10 fF on sum_inv beyond it, within the 10 fF that the schematic carried, and its phase margins on the extracted block lie within 0.3 deg of the schematic without wire loads at ff_hot (62.47 and 60.41 deg against 62.82 and 60.65, `signoff sim signoff/post_amp.toml post_amp_loop`). The low-pass's mid and inp each see about 48 fF to vss against 20 fF in the schematic's wire loads, 0.2 to 0.4% of C1 and C2, which moves its phase at 20 kHz by 0.07 deg (−16.43 against −16.36 deg at tt in a scratch deck of the bias and the low-pass). fb's 155 fF to vss is mostly the Metal5 bottom plates of C1, which the follower drives. Nothing switching couples into mid or inp (0.01 fF from out, none from en or en_bar). In the demodulator, clk and en have no extracted capacitor to in, in_inv or out, and the two sides come out within a few aF of each other.

## Noise by contributor

The demodulated noise at tt, 85 C and 2 pF, on the extracted core, split by device group as the noise bench prints it (noise_GROUP_af_rthz). Each group is the quadrature sum of its devices' .noise contributions, weighted as the figure weighs them: the chopped half difference over the odd harmonics, the half sum at 20 kHz, and the commutator and low-pass copy behind a held gate at 20 kHz. The shares are of the total in power. "Before" is `signoff sim signoff/gyro_readout.toml noise --corner tt --at temp=85` on the first channel with the inverting copy counted (2026-12-23, before the redesign), "after" the same command on the redesigned channel. The budget columns are `make budget` for each design (FIRST_CHANNEL and NOISE_CHANNEL of the error budget), from the cells' sizes, their gm at the operating point and the kit's single-device noise.

| Group | Before (aF/rtHz) | Share | Budget | After (aF/rtHz) | Share | Budget |
|---|---|---|---|---|---|---|
| input pair | 0.0417 | 43.6% | 0.0404 | 0.0309 | 45.3% | 0.0311 |
| mirror | 0.0185 | 8.6% | 0.0166 | 0.0106 | 5.4% | 0.0097 |
| tail and its filters | 0.0132 | 4.3% | 0.0135 | 0.0068 | 2.2% | 0.0064 |
| second stage | 0.0016 | 0.1% | 0.0005 | 0.0018 | 0.1% | 0.0005 |
| R chain | 0.0247 | 15.3% | 0.0240 | 0.0247 | 28.8% | 0.0240 |
| post-amplifier resistors | 0.0229 | 13.2% | 0.0228 | 0.0114 | 6.2% | 0.0114 |
| post-amplifier OTA | 0.0100 | 2.5% | 0.0090 | 0.0071 | 2.4% | 0.0063 |
| inverting copy | 0.0092 | 2.1% | 0.0090 | 0.0043 | 0.9% | 0.0040 |
| commutator | 0.0005 | 0.0% | 0.0006 | 0.0004 | 0.0% | 0.0004 |
| low-pass resistors | 0.0174 | 7.6% | 0.0170 | 0.0105 | 5.2% | 0.0099 |
| low-pass follower | 0.0068 | 1.2% | 0.0060 | 0.0039 | 0.7% | 0.0031 |
| bias | 0.0017 | 0.1% | not budgeted | 0.0005 | 0.0% | not budgeted |
| bench sources (vcm, carriers) | 0.0074 | 1.4% | 0.0101 | 0.0077 | 2.8% | 0.0109 |
| total | 0.0631 | | 0.0615 | 0.0459 | | 0.0458 |

The budget leads the sizing and follows the bench within about 10% on every group that matters. It reads the vcm source high, because its noise also reaches the post-amplifier's non-inverting input and partly cancels there, and it leaves out the induced gate noise of the pair. The R chain (1.75 MOhm at 85 C, the specification's 2 MOhm) is now the second largest part, and the charge amplifier's pair, at 2.7 times its first current, is still the largest. The stretch row's 0.05 aF/rtHz is met with 8% to spare.

The changes that brought the figure down, by block: the charge amplifier's pair at 2.7 times the current (360u/0.22u per half, gm/Id near 20), its mirror at 80u/3u, a longer tail and a 16 kHz tail filter (0.0475 to 0.0335 aF/rtHz for the OTA); the post-amplifier on 2.5 kOhm and 25 kOhm with a wider, better-fed pair (0.0250 to 0.0134 for resistors and OTA); the inverting copy with a 200 um2 pair and a 12u/4u mirror against its 1/f noise at 20 kHz (0.0092 to 0.0043); and the low-pass at a third of its resistance with three times the capacitance and a 540 um2 follower pair (0.0187 to 0.0109 with the commutator).

## Runs at the crossings (outside CI)

`make crossings` runs the shortest benches where the specification's ranges cross: the headroom and loop benches at ss_cold and at ff_hot with 1.08 V, the demodulator's Ron at ss_cold, the supply current and the commutator's gaps at ff_hot with 1.08 V, and the same headroom, loop, Ron and gap benches at two corners of crossings/gyro_readout.toml that put transistors and passives at opposite ends (ss_cold_bcs: ss, 1.08 V, −40 C, passives bcs; ff_hot_wcs: ff, 1.32 V, 85 C, passives wcs). The figures below are from that target's commands, run one by one into folders of their own on 2026-12-24 with the power-down switches, the post-amplifier's new mirror and cascode and the extracted core (merged fingers). `make dwell` is the transfer check further down.

### Headroom of every OTA signal-path device

Least saturation margin |Vds| − |Vdsat| in mV of each OTA's signal-path devices (pairs, tails, mirrors, cascodes, second-stage drivers and loads), at rest, with the device that sets it (headroom bench). The low-pass follower is also read with its input at vcm + 80 mV (lp_hi).

| OTA | ss_cold | ff_hot | ff_hot, 1.08 V | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|
| charge amplifier | 40.4 (XM7, tail) | 62.5 (XM1A, pair) | 64.9 (XM4, mirror) | 26.9 (XM7) | 64.5 (XM4) |
| post-amplifier | 31.3 (XMmirror) | 28.3 (XMcas_diode) | 25.4 (XMcas_diode) | 36.8 (XMmirror) | 23.7 (XMcas_mirror) |
| inverting copy | 73.0 (XMtail_inv) | 80.5 (XMdrive_inv) | 103.4 (XMdrive_inv) | 59.4 (XMtail_inv) | 115.8 (XMdrive_inv) |
| low-pass follower | 53.2 (lp_hi, XMT) | 55.3 (XM1) | 79.9 (XM1) | 42.2 (lp_hi, XMT) | 77.6 (lp_hi, XM4) |

Every signal-path device stays in saturation at every point. The thinnest are the post-amplifier's cascodes at ff_hot_wcs (23.7 mV) and at ff_hot with 1.08 V (25.4 mV), and the charge amplifier's tail at ss_cold_bcs (26.9 mV).

### Loops at the crossings

Least phase margin and gain-bandwidth over both parasitics (loop benches, nominal devices). "Magic" is signoff/charge_amp.toml, which runs Magic's netlist as written.

| Bench | ss_cold | ff_hot, 1.08 V | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|
| charge_amp_loop: PM / GBW | 81.6 deg / 448 MHz | 72.5 deg / 467 MHz | 73.1 deg / 509 MHz | 83.2 deg / 465 MHz |
| same, Magic: PM | 81.1 deg | 72.0 deg | not run | not run |
| post_amp_loop: PM / GBW | 81.8 deg / 356 MHz | 63.9 deg / 488 MHz | 70.5 deg / 458 MHz | 76.8 deg / 432 MHz |
| post_amp_loop, inverter: PM | 70.3 deg | 59.7 deg | 62.1 deg | 68.4 deg |
| lowpass_loop: PM | 83.4 deg | 74.2 deg | 76.2 deg | 84.2 deg |

At ss_cold and ff_hot with 1.08 V the loops also ran 30 mismatch samples: the least mean less 3 sigma is 59.1 deg (the inverting copy at ff_hot, 1.08 V) and 344 MHz (the post-amplifier's gain-bandwidth at ss_cold). The inverting copy at ff_hot stays the thinnest loop (60.2 deg at 1.32 V in the sign-off run, 59.7 at 1.08 V).

### Supply current and the commutator

The supply bench gives 2.88 mA at tt (the row's corner), 3.75 mA at ff_hot with 1.08 V and 4.28 mA at ff_hot (1.32 V, 85 C, power_down bench with en high). The commutator breaks before it makes by 93 ps at ff_hot with 1.08 V, 118 ps at ss_cold_bcs and 72 ps at ff_hot_wcs (demodulator_overlap).

### Demodulator on-resistance

Over inputs of 0.30 to 0.60 V, the highest on-resistance of a transmission gate is 712 Ohm at ss_cold and at ss_cold_bcs and 242 Ohm at ff_hot_wcs, 0.74% and 0.25% of the 96.4 kOhm Sallen-Key input resistor at tt (demodulator_ron bench). With bcs passives that resistor is about 10% lower, which takes the slow-transistor figure to about 0.83%.

### Start-up on a 1 ms supply ramp

This run is of the bias as it still is, but on the first channel, and was not rerun after the noise redesign. `make slow_ramp` runs the start-up bench with a 1 ms ramp at ss_cold and ff_hot, stopping 19 us after the ramp (schematic, resized bias, run once outside CI). At ss_cold the start-up branch does the work: kick rises to 0.53 V, the core reaches half its final current at 573 us (vdd 0.62 V), where kick releases, and it stays within 2% of 6.00 uA from 960 us on. At ff_hot the core follows the supply on leakage and kick never rises above 2 mV. It reaches half its final current at 477 us (vdd 0.63 V) and stays within 2% of 13.9 uA from 942 us on. Both runs start, so neither corner has a state in which a slow ramp leaves the bias off.

### Transfer at twice the dwell

This check was run on the first channel and not rerun after the noise redesign, whose low-pass keeps the same corner and Q. The transfer staircase dwells 25 us at each level and averages its last 5 us. At tt, the deck at its own dwell gives 6.1635 mV/fF and 0.0015% FS; with `--at dwell=50u` it gives 6.1634 mV/fF and 0.0032% FS (5 MHz carrier: 5.9578 and 5.9577 mV/fF). The sensitivity agrees to 0.002%; the nonlinearity moves by about 2 uV of a 127 mV full scale, far inside its 1% limit, so the 25 us dwell has settled.

## Error budget against the benches

The error budget (`make budget`) works the carrier gain and phase from one dominant pole per OTA. This section is from before the post-amplifier's mirror and cascode were resized for headroom (above): the budget still holds the old mirror and the old loop-bench figures of the post-amplifier, and has not been rerun against the new ones. Each OTA's gain-bandwidth and DC gain come from the loop benches, read from the OTA gain with its real load (double injection, extracted core), in `signoff sim signoff/gyro_readout.toml ... --samples 0` runs of the redesigned channel on 2026-12-23. The charge amplifier's gain-bandwidth is the one at 2 pF.

| OTA | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| charge amplifier | gbw_mhz | 506.9 | 449.1 | 532.0 |
| | dc_gain_db | 47.76 | 48.94 | 45.00 |
| post-amplifier | gbw_mhz | 357.9 | 295.7 | 394.5 |
| | dc_gain_db | 55.78 | 58.45 | 49.73 |
| inverting copy | gbw_mhz | 139.0 | 108.8 | 153.3 |
| | dc_gain_db | 55.78 | 57.21 | 52.53 |

The budget takes its summing node from the model bench, which solves CI, R and the rest of the node from v(fb)/v(sense) of the charge-amplifier loop bench at 0.5 and 2 pF. The rest (OTA input, sense wiring, part of the R chain) is 0.85 pF at every corner, up from 0.59 pF with the larger pair.

The transistor figures are the transfer bench's sensitivity and the parasitic bench's sens_change_pct in the `make signoff` of the same day. The carrier lag is the model's, the phase of pa_out behind the commutation instant, which its predicted block gains give within 0.5% of the channel's .ac run. A negative lag is a lead.

| Figure | Corner | Budget | Transistors | Model |
|---|---|---|---|---|
| Sensitivity, 2 pF (mV/fF) | tt | 6.144 | 6.111 | 6.130 |
| | ss_cold | 5.627 | 5.601 | 5.617 |
| | ff_hot | 6.576 | 6.528 | 6.552 |
| Carrier phase lag, 2 pF (deg) | tt | 1.40 | | 0.82 |
| | ss_cold | 4.25 | | 3.48 |
| | ff_hot | −2.30 | | −2.62 |
| Change 0.5 to 2 pF (%) | tt | 1.261 | 1.260 | 1.183 |
| | ss_cold | 1.076 | 1.129 | 1.072 |
| | ff_hot | 1.804 | 1.730 | 1.639 |
| Noise, 2 pF, 85 C (aF/rtHz) | tt | 0.0458 | 0.0459 | |

The parasitic change roughly doubled with the redesign, because the post-amplifier's 2.5 kOhm input now loads the charge amplifier's output and its DC gain fell from 54 to 48 dB at tt. The budget follows the transistors within 5% at every corner. The noise line is the budget's demodulated sum by group (the table by contributor above) against the noise bench.

## The model against the transistors

The model (model/) builds the channel from block parameters at each corner and runs it in numpy. It takes no closed-loop gain of the channel. The charge amplifier is −jωVs/Yf with Yf = jωCI + 1/R, times T/(1 + T), where T is the OTA's gain at the carrier times the feedback factor Yf/(Yf + Yrest + jωCpar). CI, R and Yrest (the sense pair, the OTA's input and the wiring) come from v(fb)/v(sense) of the charge-amplifier loop bench at 0.5 and 2 pF, and the OTA gain from the same bench as the loop gain over the network's share of v(fb). The post-amplifier and the inverting copy are each −Y1/Y2 times T/(1 + T), with Y1/Y2 and the rest of the summing node solved from two runs of the post-amplifier loop bench and T formed from their own OTA gains. The commutator multiplies by a square wave that switches at the commutation instant, the mean delay of the four gate drives behind the clock edges in a short transient. The low-pass is a second-order section whose corner and Q come from its gain at 100 Hz and 20 kHz, measured on the noise bench's copy of the commutator and low-pass behind a held gate. The model's sensitivity is read from its own settled levels of −10 and +10 fF, as the transistor runs are, and compared with the offset bench's two-level run at the same corner (0 and +10 fF). The channel's carrier gains at ca_out, pa_out and pa_inv are simulated as well, but only to be compared with what the model predicts.

Every figure below is from the model bench in `make signoff` of 2026-12-23 on the redesigned channel, with the extracted charge-amplifier core.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| CI from the loop bench (fF) | 490.7 | 540.7 | 440.9 |
| R from the loop bench (MOhm) | 2.08 | 3.18 | 1.32 |
| Rest of the summing node, sense pair included (pF) | 1.054 | 1.037 | 1.058 |
| Charge-amplifier OTA gain at 2 MHz (dB) | 44.4 | 43.6 | 43.4 |
| Charge-amplifier loop gain at 2 MHz, 2 pF (dB) | 27.2 | 27.2 | 25.5 |
| Post-amplifier ideal gain from its network | 9.996 | 9.994 | 9.996 |
| Commutation instant after the clock edge (ns) | 0.94 | 1.20 | 0.81 |
| Low-pass corner (kHz), Q | 100.1, 0.708 | 83.3, 0.710 | 122.2, 0.707 |
| Low-pass phase at 20 kHz (deg) | -16.38 | -19.74 | -13.38 |
| Predicted loop gains against the loop benches, largest error (%) | 3.45 | 2.67 | 3.92 |
| Predicted ca_out, pa_out, pa_inv against the channel's .ac, largest error (%) | 0.39 | 0.36 | 0.49 |
| Sensitivity, model (mV/fF) | 6.130 | 5.617 | 6.552 |
| Sensitivity, transistors, two-level run (mV/fF) | 6.107 | 5.592 | 6.526 |
| model.sens_error_pct (%) | 0.370 | 0.433 | 0.404 |
| Sensitivity change 0.5 to 2 pF, model (%) | 1.183 | 1.072 | 1.639 |
| 20 kHz tone for ±10 fF, model (mV) | 61.14 | 55.92 | 65.43 |
| Tone phase against the ring motion, model (deg) | -16.00 | -19.18 | -13.12 |

The sensitivity agrees within 0.43% at every corner, against the specification's 5%, where the model that echoed the channel agreed within 0.17%. The loop gains it forms from its parameters fall within 3.9% of the loop benches, and its block gains within 0.5% of the channel's own .ac run. The prediction moves with its inputs: pytest halves the charge amplifier's OTA gain and finds the sensitivity moves by the in-phase part of T/(1 + T), and the planted fault that doubles the post-amplifier's input resistor takes the model's sensitivity out of the specification's window at every corner.

The rate figures come from a 2 s baseband record. The channel after the commutator is its static sensitivity through the low-pass shape, because the square wave's harmonics fall at twice the carrier and above. The ring motion carries a 10 fF Coriolis amplitude modulated at 10 Hz, in phase with the drive velocity, and 5 fF of quadrature in phase with the drive displacement. The rate output is the channel's output times twice the drive's reference, and the SNR is the rate tone against the noise in 0 to 100 Hz.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rate sensitivity (mV per fF of Coriolis amplitude) | 5.877 | 5.280 | 6.372 |
| Quadrature that reads as rate (%) | 29.4 | 35.9 | 23.8 |
| Noise, demodulated .noise estimate at the corner's temperature (aF/rtHz) | 0.0406 | 0.0359 | 0.0462 |
| of which the chopped half difference | 0.0392 | 0.0342 | 0.0451 |
| of which the half sum (inverting copy) | 0.0036 | 0.0035 | 0.0036 |
| of which the commutator and low-pass | 0.0100 | 0.0102 | 0.0097 |
| SNR in the 100 Hz band (dB) | 81.35 | 82.23 | 80.36 |

The quadrature leakage is tan of the low-pass phase at 20 kHz. It is large because the drive's reference has no phase correction for the low-pass, and a user of this IP must either shift the reference by the low-pass phase (16.4 deg at tt, 13.4 to 19.7 deg over the corners) or cancel quadrature ahead of the channel. The SNR is set by the chopped part of the noise. The model's offset without mismatch is 0.023, 0.136 and -0.128 fF, and the rate demodulation moves it to 20 kHz, out of the rate band.
