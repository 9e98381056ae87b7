PYTHON ?= python3
CONFIG := signoff/gyro_readout.toml
SIM := signoff sim $(CONFIG)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := bias charge_amp post_amp demodulator lowpass
CROSS := signoff sim crossings/gyro_readout.toml
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: help test pytest signoff budget device_noise plot model crossings dwell layout pex layout-plot slow_ramp schematic datasheet

# A bare make lists the targets, because the first real one would start the whole sign-off.
help:
	@echo "make test         pytest, then the layout, its extraction and the whole sign-off (what CI runs)"
	@echo "make pytest       the pytest cases alone"
	@echo "make signoff      the extracted blocks and signoff run on every configuration in signoff/"
	@echo "make schematic    every row with every block as its schematic, into build/schematic"
	@echo "make datasheet    doc/datasheet.md and its curves from the last signoff and schematic runs"
	@echo "make plot         the channel at tt with ring motion, into build/channel_tt.png"
	@echo "make budget       the error budget's predictions"
	@echo "make device_noise the kit's single-device noise that the budget takes"
	@echo "make model        the model bench alone at every corner and its rate spectrum, into build/"
	@echo "make layout       every block drawn, into build/gds (BLOCKS=name for some)"
	@echo "make pex          their extractions with merged fingers, into build/pex"
	@echo "make layout-plot  a picture of each drawn block, doc/BLOCK_layout.png"
	@echo "make crossings    the shortest benches at the crossings of the ranges (outside CI)"
	@echo "make dwell        the transfer staircase at twice its dwell (outside CI)"
	@echo "make slow_ramp    the start-up bench on a 1 ms supply ramp (outside CI)"

# what CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations with faults copy the project, build/ included, so they run one at a time
# and before the rest. The channel then runs beside the other blocks, whose logs follow its own.
SIGNOFF_FIRST := charge_amp post_amp
SIGNOFF_BESIDE := bias demodulator lowpass

signoff: pex
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@test "$(sort $(basename $(notdir $(CONFIGS))))" = "$(sort $(SIGNOFF_FIRST) gyro_readout $(SIGNOFF_BESIDE))" \
	  || { echo "signoff/ holds a configuration that make signoff does not run" >&2; exit 1; }
	for name in $(SIGNOFF_FIRST); do signoff run signoff/$$name.toml || exit 1; done
	status=0; pids=""; \
	for name in $(SIGNOFF_BESIDE); do signoff run signoff/$$name.toml > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; done; \
	signoff run signoff/gyro_readout.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for name in $(SIGNOFF_BESIDE); do cat build/signoff-$$name.log; done; \
	exit $$status

budget:
	$(PYTHON) budget/error_budget.py

device_noise: pex
	$(SIM) device_noise --corner tt --at temp=85

# the channel at typical, ring motion in and baseband out
plot: pex
	$(SIM) function --corner tt
	$(PYTHON) -m readout.plot build/signoff/gyro_readout.sim.function/spec/function/tt/function.txt build/channel_tt.png

# the model bench alone at every corner, and its rate spectrum at typical
model: pex
	$(SIM) model
	$(PYTHON) -m model.plot build/signoff/gyro_readout.sim.model/spec/model/tt/command.log build/model_rate_spectrum.png

# shortest benches at the crossings of the specification's ranges, outside CI
crossings: pex
	$(SIM) headroom --corner ss_cold
	$(SIM) headroom --corner ff_hot
	$(SIM) headroom --corner ff_hot --at vdd=1.08
	$(SIM) charge_amp_loop --corner ss_cold
	$(SIM) post_amp_loop --corner ss_cold
	$(SIM) lowpass_loop --corner ss_cold
	$(SIM) demodulator_ron --corner ss_cold
	@# supply_current holds at tt alone, so a run here prints it as missed; the figure is what we read
	-$(SIM) supply --corner ff_hot --at vdd=1.08
	$(SIM) charge_amp_loop --corner ff_hot --at vdd=1.08
	$(SIM) post_amp_loop --corner ff_hot --at vdd=1.08
	$(SIM) lowpass_loop --corner ff_hot --at vdd=1.08
	$(SIM) demodulator_overlap --corner ff_hot --at vdd=1.08
	signoff sim signoff/charge_amp.toml charge_amp_loop --corner ss_cold
	signoff sim signoff/charge_amp.toml charge_amp_loop --corner ff_hot --at vdd=1.08
	for corner in ss_cold_bcs ff_hot_wcs; do \
	  for bench in headroom charge_amp_loop post_amp_loop lowpass_loop demodulator_ron demodulator_overlap; do \
	    $(CROSS) $$bench --corner $$corner --samples 0 || exit 1; done; done

# the transfer staircase at twice its dwell, to show the figures have settled
dwell: pex
	$(SIM) transfer --corner tt
	$(SIM) transfer --corner tt --at dwell=50u --out build/dwell

# every block drawn, its extraction with merged fingers for the channel, and the pictures
layout:
	for block in $(BLOCKS); do $(KLAYOUT_PYTHON) layout/$$block.py || exit 1; done

pex: layout
	mkdir -p build/pex
	for block in $(BLOCKS); do \
	  signoff extract signoff/$$block.toml $$block || exit 1; \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$block.spice cells/$$block.spice build/pex/$$block.spice || exit 1; done

layout-plot: layout
	for block in $(BLOCKS); do \
	  klayout -zz -r layout/render.py -rd gds=build/gds/$$block.gds -rd png=doc/$${block}_layout.png || exit 1; done

# the start-up bench on a 1 ms supply ramp, outside CI
slow_ramp: pex
	$(SIM) startup --corner ss_cold --at ramp=1m --out build/slow_ramp/ss_cold
	$(SIM) startup --corner ff_hot --at ramp=1m --out build/slow_ramp/ff_hot

# every row with every block as its schematic, beside the extracted run
schematic:
	$(SIM) transfer parasitic function offset noise supply startup startup_zero power_down \
	  charge_amp_loop post_amp_loop lowpass_loop demodulator_overlap headroom --schematic --out build/schematic

# the datasheet from the runs that make signoff and make schematic leave in build/
datasheet:
	$(PYTHON) -m model.plot build/signoff/gyro_readout/spec/model/tt/command.log doc/model_rate_spectrum.png
	$(PYTHON) -m readout.datasheet $(DATASHEET_OPTIONS)
