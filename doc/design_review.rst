Design review
=============

The channel plan was reviewed before sizing by reviewers who had only the
requirements and the plan. Each finding below is a case worked through the
plan that failed, with the fix now carried by the design and the test or run
that shows it holds. A second reading of the plan added the two cases at the
end of the table. Figures in the failing cases are hand figures worked from
the plan, not simulations.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 27 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With CI and R from out to sense inside one cell there is no place to
       open the charge-amplifier loop. A probe at the port reads load over
       output impedance (about 530 at 2 MHz), not loop gain. The post-amplifier
       and low-pass had the same gap.
     - high
     - Every feedback cell has an out and an fb port, joined by a wire in
       gyro_readout. Loop benches put a Middlebrook voltage and current
       injection between them, so every real load stays in place.
     - charge_amp_loop, post_amp_loop, lowpass_loop benches; pytest on an
       ideal two-pole loop against its hand-computed margin
   * - R2
     - A unity inverter sharing the 220 MHz gain OTA crosses over near
       110 MHz at a feedback factor of 1/2, where the pole of the inverting
       node (two 10 kOhm and 0.4 pF, 80 MHz) leaves 36 to 45 deg of margin.
     - high
     - The inverter has its own OTA, compensated for a feedback factor of
       1/2. A lead capacitor across a feedback resistor cancels the input
       pole where it falls within three times the crossover.
     - post_amp_phase_margin and inverter_phase_margin rows at every corner
   * - R3
     - At ss_cold the transmission gates see 0.30 to 0.60 V. The PMOS half is
       off and a 0.13 um NMOS sits at its threshold (about 0.63 V cold with
       body effect), so Ron moves by orders of magnitude against the
       Sallen-Key resistor.
     - high
     - NMOS switches of L of 1 um or more, sized for Ron below 1% of the
       Sallen-Key input resistor over that range at ss_cold.
     - demodulator_ron bench at ss_cold (design notes); nonlinearity row at
       ss_cold
   * - R4
     - A 10 us settle and 5 us average after each staircase step land on the
       low-pass overshoot at ss_cold (corner near 83 kHz with rppd), reading
       0.7% of full scale of nonlinearity from settling alone. The offset run
       began from whichever input the commutator held at the operating point.
     - high
     - Low-pass on rppd. The first level of 25 us is discarded, each level
       settles 20 us and is averaged over 5 us, and an offset sample takes
       45 us.
     - transfer and offset rows at ss_cold; one transfer run with twice the
       dwell (design notes)
   * - R5
     - Gain-bandwidth falls 17% at ss_cold with an rppd bias resistor and
       37% with rhigh. A post-amplifier designed for 220 MHz at typical fails
       at ss_cold, and a charge amplifier on an rhigh bias reaches only
       100 MHz.
     - high
     - Bias resistor on rppd with the core devices at the inversion level of
       the input pairs. Targets of 160 MHz (charge amplifier) and 270 MHz
       (post-amplifier) at typical.
     - charge_amp_gbw and post_amp_gbw rows at ss_cold; the error budget
       carries the corner factors
   * - R6
     - A sensor written with ddt() contributes nothing in .op, .ac and
       .noise, so the noise bench's .ac gain is zero and its figure cannot be
       formed.
     - medium-high
     - The sensor charge is formed on an auxiliary node (a B source across
       1 F whose current an F source copies), which holds in every analysis.
     - noise bench prints the .ac and transient gains and their agreement;
       pytest of the sensor on an ideal charge amplifier in .ac and
       transient
   * - R7
     - Tail-current noise moves the input pair's common source, and the loop
       carries that node's current through Cgs of the input device. An
       unfiltered 40x mirror of the reference adds about 0.036 aF/rtHz.
     - medium
     - pbias is RC-filtered inside the charge amplifier (about 80 kHz).
     - noise row; the error budget lists the tail term filtered and
       unfiltered
   * - R8
     - The low-pass follower's inputs follow the output to about 0.51 V at
       +10 fF at ss_cold, which leaves 70 mV for its tail. Its current then
       drops at one end of the range only and shows as nonlinearity.
     - medium
     - Follower pair sized for a gate-source voltage of at most 0.43 V at
       vcm + 80 mV at ss_cold.
     - transfer row at ss_cold; headroom bench at ss_cold and at ff_hot
       with 1.08 V (design notes)
   * - R9
     - Phase lag at ss_cold reaches 11.7 deg against the plan's 10 deg
       (slower post-amplifier, inverter on half of each period, smaller R-CI
       lead with rhigh 45% higher). The rows still pass.
     - low
     - Lag budget of 12 deg with the slow-corner lead, inverter 100 MHz at
       ss_cold.
     - sensitivity and parasitic rows at ss_cold
   * - R10
     - The 5 MHz stretch row fails at ss_cold (about 4.6 mV/fF), because
       with the clock in phase with the carrier the lag grows to about
       31 deg.
     - low
     - Lag budget held through the gain-bandwidth targets of R5 and the
       inverter's own OTA. The first channel on transistors meets the row at
       every corner; its worst, 5.21 mV/fF at ss_cold (signoff run of
       2026-12-22, schematic), is 2.3% above the
       limit. A fixed designed delay of the demodulation clock stays the
       option if a polished block loses that margin.
     - sensitivity_5mhz stretch row, printed by every run
   * - R11
     - The supply table gave 0.90 and 0.60 mA to two uses of one shared OTA,
       which would draw 1.8 mA.
     - low
     - Covered by R2. The inverter has its own OTA.
     - supply_current row
   * - R12
     - A start-up figure means little if the bias drives no load. pbias
       carries about 20 to 70 pF of mirror gates in the channel.
     - medium
     - The start-up bench ramps the supply of the whole channel. The bias
       drives pbias from its own output diode, so that load stays outside
       the core loop.
     - bias_startup row
   * - S1
     - A start-up branch too weak to start the core leaves only leakage,
       which is constant once the ramp ends, so a settling time taken
       against the run's own final value reads about 1 us and passes.
     - high
     - The start-up post-processing reads the core current in amperes
       through a replica of the bias resistor and fails the run unless that
       current ends in its working window (5 to 20 uA), and that the
       start-up node has released, before it reports the settling time to 2%
       of that working current.
     - bias_startup row; pytest cases of a dead bias and of a start-up that
       never releases; planted fault with a swapped start-up pull-up
   * - S2
     - The parasitic row has only a maximum, while more parasitic lowers the
       sensitivity. A signed change of -2.8% or even -10% would pass. The
       model agreement row has the same gap.
     - high
     - Both figures are sizes of the relative change. The measurement code
       returns the absolute change.
     - pytest of the change in both orders of the two inputs

Review of the first channel on transistors
------------------------------------------

The channel that met every row on the schematic was read again with its
netlists, benches and measurement code, and each case below was worked with
a short simulation. The figures in the failing cases come from those runs on
the first channel.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 27 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The noise figure was the density at the carrier over the carrier
       gain. The commutator multiplies by a square wave, so the baseband
       also receives both sidebands of every odd harmonic, and the
       post-amplifier output is flat to about 30 MHz. The demodulated figure
       is about 1.5 times the carrier one, and the low-pass after the
       commutator adds its own unchopped noise (about 0.019 aF/rtHz). The
       stretch row was printed as met when it was not.
     - high
     - noise_af_rthz is the demodulated estimate. The bench sums the
       in-phase folding of the odd harmonics, 8/(pi^2 k^2) in power, until
       the density has fallen 20 dB and at least to the 15th, and adds a
       .noise of the commutator and low-pass alone at 20 kHz, with their
       inputs held at vcm through the post-amplifier's output resistance.
       The carrier figure is printed as carrier_noise_af_rthz.
     - noise and noise_stretch rows; pytest of the sum on a flat spectrum
       and on a 1/k^2 spectrum, and of the bench's post-processing
   * - C2
     - A beta multiplier's current moves with the threshold mismatch of its
       small core devices. 30 samples at ss_cold gave a sigma of 8% in the
       unit current that every OTA shares, which put the post-amplifier's
       gain-bandwidth at 206 MHz at mean less 3 sigma. No loop row carried
       samples.
     - medium-high
     - Larger core, PMOS mirror in strong inversion, five output copies into
       a six-unit pbias diode: 1.75% at ss_cold. Rows of the project's own
       hold every loop figure at mean less 3 sigma of 30 samples.
     - charge_amp, post_amp, inverter and lowpass mismatch rows at every
       corner; bias_unit bench
   * - C3
     - The start-up row could not fail for a missing start-up branch. On the
       1 us supply ramp the core starts on its junction capacitance alone,
       and so it does on a 1 ms ramp at ff_hot.
     - medium
     - A start-up bench that holds the core in its zero-current state with
       the supply up, and a row of the project's own on it at every corner.
     - bias_startup_zero_state row; planted fault that deletes the injector
       (caught at tt and ss_cold, since leakage starts the core at ff_hot);
       1 ms ramps at ss_cold and ff_hot in the design notes
   * - C4
     - No bench printed the carrier phases or the low-pass phase that the
       model needs. A model without the low-pass lag of 16 to 20 deg at
       20 kHz reads 6% low at ss_cold.
     - medium
     - The model bench measures the carrier gain and phase at ca_out,
       pa_out and pa_inv, the loop gains at the carrier, the commutation
       instant and the low-pass response at each corner, and the model
       carries each of them. The function bench prints the tone's phase
       against the ring motion.
     - model_agreement and model_sensitivity rows at every corner; the
       planted post-amplifier resistor fault
   * - C5
     - The kit's rhigh lumps its body capacitance at its ends, so one
       2 MOhm device misses the capacitance spread along R. At 2 MHz that
       reads as about 9 fF on CI, 2% of the sensitivity, which neither the
       schematic nor an extraction of one device shows.
     - low-medium
     - R is eight series segments in the netlist and in the layout.
     - sensitivity row on the extracted core; the change is in the design
       notes
   * - C6
     - The loop benches rebuilt the channel without the top-level wire
       loads, so their real load was not the channel's.
     - low
     - The top-level wire loads are a subcircuit of their own, which
       gyro_readout and every loop bench instantiate.
     - loop rows and their mismatch rows

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The channel with the extracted core, the model and the datasheet was read
with its netlists, layout script, benches, measurement code and model, and
the noise and the charge-amplifier loop were rerun on the extracted core. No
serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 27 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The model echoed the channel. It solved CI and R from the charge
       amplifier's carrier gain in the channel and took the post-amplifier's
       and the inverter's closed-loop gains from the same run, so its
       sensitivity was the channel's own .ac gain times 2/pi and the
       low-pass. A wrong CI, ratio or loop gain moved both sides alike.
     - medium
     - The model takes block parameters only: each OTA's gain at the
       carrier from its loop bench, CI, R and the rest of the summing node
       from the charge-amplifier loop at two parasitics, each inverting
       stage's network ratio from its summing node in two runs, the
       low-pass from its own copy behind a held gate, and the commutation
       instant from the four gate drives. The channel's carrier gains are
       only compared with its predictions.
     - model_agreement and model_sensitivity rows; pytest of a halved OTA
       gain against the loop-error equation; the planted post-amplifier
       resistor fault
   * - D2
     - The inverting copy's own noise was left out of the noise figure. The
       commutator output is s pa_out + (1 - s) pa_inv, so the inverter's
       noise reaches baseband at half weight, unchopped, and through the odd
       harmonics. The README said that offset and 1/f noise are chopped
       away, which holds for the charge amplifier and the post-amplifier's
       gain stage only.
     - low
     - The noise bench takes the half difference of the post-amplifier's
       outputs at the odd harmonics and their half sum at 20 kHz, which
       holds the inverter's noise. README and datasheet say which blocks
       are chopped.
     - noise and noise_stretch rows; pytest of the three parts and the
       group split on known spectra
   * - D3
     - The finger merge drops the outer fringe capacitance of all but the
       end fingers, so the channel's loop figures read about 1 deg and 6% of
       gain-bandwidth above Magic's per-finger netlist.
     - none
     - No change. The merged device has the PCell's own ng, which is how
       the kit models a multi-finger device. The core's own configuration
       runs Magic's netlist as written and holds the phase margin there.
     - charge_amp configuration
   * - D4
     - The commutator made before it broke on the falling clock edge, so
       pa_out and pa_inv were shorted through about 2.2 kOhm for one
       inverter delay at ss_cold. Harmless while the carrier crosses zero at
       the edge, but not for a clock moved in phase.
     - low
     - Gate drives from a clock buffer and a delay chain, each gate's enable
       a NAND of an early and a late tap, so each gate breaks on the early
       tap and the other makes three inverter delays later, on both edges.
     - demodulator_break_before_make row of the project's own at every
       corner (demodulator_overlap bench); pytest of the gap measurement

Review of the plan beyond the specification
-------------------------------------------

The plan to bring the noise under the stretch row and to draw the other four
blocks was read with the specification and the landed design, by reading and
by numpy on the stored bench outputs.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 27 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A first-order pole before the commutator, planned to trim the odd
       harmonics from 1.51 to 1.45, must sit near 6 MHz. At ss_cold that
       takes the sensitivity to 4.69 mV/fF, the lag to 20 to 29 deg and the
       5 MHz stretch row to about 3 mV/fF.
     - high
     - No pole. The noise comes down in the charge amplifier's OTA, the
       post-amplifier's resistors, the low-pass and the inverting copy.
     - sensitivity at ss_cold, sensitivity_5mhz and noise_stretch rows
   * - E2
     - The inverting copy's noise was in no term of the plan's estimate.
       With its 1/f noise at 20 kHz the planned sum reached 0.050 to 0.052
       aF/rtHz.
     - medium-high
     - The noise bench counts the inverter (D2), and the inverter is sized
       for its share, with its phase margin rerun.
     - noise, noise_stretch and inverter_phase_margin rows
   * - E3
     - No view carried clock coupling into the summing node. The commutator
       rectifies what clk couples into sense, about 1.9 fF of offset per fF
       of coupling, always of one sign, so 0.7 fF takes the offset at
       ss_cold to its limit.
     - medium
     - The floorplan brings clk in beside the demodulator, never along
       sense, and crosses sense once over a vss shield. channel_wires
       carries 0.05 fF from clk to sense until a top level is drawn, and
       the datasheet says that its offset leaves out what a drawn top level
       adds.
     - offset row with the coupling in channel_wires

Review of the noise redesign
----------------------------

The channel after the noise redesign was read with its netlists, benches,
measurement code and model, and the noise bench was rerun. Each case was
worked with short simulations. No case moves a row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 27 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The post-amplifier's cascode and mirror leave saturation at ff_hot.
       XMcas_mirror has Vds of 0.134 V against a saturation voltage of
       0.209 V and XMmirror sits 9.5 mV into triode, also at ff_hot with
       1.08 V and at ff_hot_wcs, because cascode_bias rises from 0.656 V at
       tt to 0.734 V while stage1 moves only from 0.462 to 0.480 V. The
       OTA's DC gain falls from 55.8 to 49.7 dB. The headroom bench read
       only pairs and tails, so it could not show this.
     - medium
     - The mirror is short and narrow (16u/0.3u) and the cascodes wide and
       short (240u/0.3u). Their bias is a diode copy of the cascode on a
       triode foot (0.5u/0.6u) whose drop follows the mirror's saturation
       voltage over the corners. Every signal-path device keeps at least
       23.7 mV at ff_hot_wcs (headroom bench of make crossings, extracted
       core, 2026-12-24).
     - saturation_margin row (headroom.worst_margin_v at least 0 V) at
       every corner; headroom at the crossings in make crossings
   * - F2
     - The model took its noise and offset from benches that hold the
       whole channel, so its SNR repeated the channel rather than
       predicting it. Only its gain path came from block parameters.
     - medium
     - Three block benches (charge_amp_noise, post_amp_noise,
       baseband_noise) print each block's noise density, each OTA's offset,
       the commutator's injection and the clock's coupling. The model folds
       the charge amplifier's noise at the carrier's odd harmonics, carries
       every part to the commutator as the channel's estimate does, and
       prints its noise and offset beside the channel benches'.
     - model_noise_af_rthz and model_offset_ff printed beside the channel
       benches' figures at every corner by the model bench
   * - F3
     - The pytest of the model's sensitivity checked the closed-loop
       formula against itself, and the planted model fault moves the
       transistors and the model alike, so neither would catch a wrong
       path from the bench files into the model.
     - low
     - A pytest builds the model from synthetic bench files made from known
       CI, R, ratios and OTA gains and gets the hand sensitivity back. The
       build step cannot see the channel's carrier gains.
     - tests/test_model.py

Review of the power-down plan
-----------------------------

The power-down of the plan was written into schematic copies of the cells
and simulated, with the carriers and clock running. In that trial the
channel drew 0.102 uA off at tt and 27 C and 2.73 uA at ff_hot, started in
1.58 us at ss_cold on the 1 us ramp and woke in 26.0 us at ss_cold. The
fixes below are in the cells.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 27 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A 1u/0.13u switch on a filtered gate leaks 2.3 nA at ff_hot. Behind
       the charge amplifier's rhigh tail filter that moves the tail gate by
       0.77 mV and the supply current by −0.38%.
     - low
     - Every switch on a filtered gate is 0.5u/1u. The switches sit on bias
       and gate nodes only, and the low-pass clamps are off with en high.
     - every earlier row at every corner with en high; supply at ff_hot
       against its figure before the switches
   * - G2
     - Clamping kick low to stop the start-up injector leaves the 0.3u/10u
       pull-up XMS2 conducting 1.08 uA at tt, so the channel draws
       1.169 uA off.
     - medium
     - XMS1 is opened by a series switch (XMS_EN) and kick stays high.
     - power_down_current row at tt, with kick printed; the planted fault
       startup_injector_ungated
   * - G3
     - Gating clk in the first buffer alone cannot open both transmission
       gates. For a static clock the drive logic closes exactly one, so
       pa_inv stays tied to dm_out while off.
     - low
     - en gates the first clock buffer, so the chain stops with clk_buf
       low, which opens the in gate, and it gates the second delay stage,
       which then holds delay3 low and opens the in_inv gate too. The gate
       enables keep their two inputs and their timing.
     - power_down bench, which prints the four gate drives while off
   * - G4
     - A drawn top level cannot replace channel_wires in the loop rows.
       Joining each out to its fb inside the macro makes them one net in
       the flat extraction, so the loop benches could not open the loops.
     - medium
     - The top-level wiring becomes a drawn cell of its own with the
       out-to-fb joins outside it, and the whole macro gets a
       configuration of its own.
     - not built yet (the drawn top level)
   * - G5
     - The plan's wake-up sum (start-up, 46 us of tail filter, 10 us of
       low-pass) is about 61 us, over its own 50 us row, and a bypass of
       the tail filter would put a switch and a timer on the most
       noise-critical node. Simulated, out settles long before the tail
       gate, because the carrier gain barely depends on the tail current.
     - low
     - No bypass. The wake-up is the low-pass settling from vss and sense
       recovering through R.
     - wake_up row at every corner, from the off state
