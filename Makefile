PYTHON ?= python3
CONFIG := signoff/gyro_readout.toml
SIM := signoff sim $(CONFIG)

.PHONY: test pytest signoff budget plot crossings dwell slow_ramp

# what CI runs
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending || true
	signoff run $(CONFIG)

budget:
	$(PYTHON) budget/error_budget.py

# the channel at typical, ring motion in and baseband out
plot:
	$(SIM) function --corner tt
	$(PYTHON) -m readout.plot build/signoff/gyro_readout.sim.function/spec/function/tt/function.txt doc/channel_tt.png

# shortest benches at the crossings of the specification's ranges, outside CI
crossings:
	$(SIM) headroom --corner ss_cold
	$(SIM) headroom --corner ff_hot --at vdd=1.08
	$(SIM) charge_amp_loop --corner ss_cold
	$(SIM) post_amp_loop --corner ss_cold
	$(SIM) lowpass_loop --corner ss_cold
	$(SIM) demodulator_ron --corner ss_cold
	$(SIM) supply --corner ff_hot --at vdd=1.08
	$(SIM) charge_amp_loop --corner ff_hot --at vdd=1.08
	$(SIM) post_amp_loop --corner ff_hot --at vdd=1.08
	$(SIM) lowpass_loop --corner ff_hot --at vdd=1.08

# the transfer staircase at twice its dwell, to show the figures have settled
dwell:
	$(SIM) transfer --corner tt
	$(SIM) transfer --corner tt --at dwell=50u --out build/dwell

# the start-up bench on a 1 ms supply ramp, outside CI
slow_ramp:
	$(SIM) startup --corner ss_cold --at ramp=1m --out build/slow_ramp/ss_cold
	$(SIM) startup --corner ff_hot --at ramp=1m --out build/slow_ramp/ff_hot
