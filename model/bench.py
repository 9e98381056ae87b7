"""Model bench, run by signoff once a corner: python3 -m model.bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from readout import measure, post

from . import rate
from .channel import (CARRIER_HZ, ChargeAmp, Channel, FeedbackStage, LowPass)

CELLS = ("bias", "charge_amp", "post_amp", "demodulator", "lowpass")
NOMINAL = "2p"
LOW = "0.5p"
PARASITICS = (LOW, NOMINAL)
RING_HZ = rate.RING_HZ

# ngspice prints these for a run that did not finish
FAILED = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|cannot open", re.IGNORECASE | re.MULTILINE)

STATIC_LEVELS_FF = (-10.0, 10.0)
SETTLE_S = 30e-6
AVERAGE_S = 5e-6


class BenchError(RuntimeError):
    """A simulation that failed or left no result."""


def compose(deck, header, netlist, root, params):
    """The deck as signoff would run it: header, the cells, the body, the parameters."""
    lines = Path(deck).read_text().splitlines()
    cells_folder = (Path(root) / "cells").resolve()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = Path(words[1].strip('"').replace("$ROOT", str(root))).resolve()
            if path.parent == cells_folder and path.stem in CELLS:
                continue
            line = f".include {path}"
        elif words and words[0].lower() == ".end":
            continue
        body.append(line)
    overrides = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([Path(header).read_text().rstrip(), f".include {netlist}", *body,
                      *overrides, ".end", ""])


def simulate(name, deck, params, outputs):
    """Run one deck in its own folder; returns the folder."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    text = compose(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   Path.cwd(), params)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: {error}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = FAILED.search(log)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}), see {folder / 'run.log'}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in {folder}")
    return folder


def at_frequency(frequency, response, target):
    """A complex response at one frequency, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise measure.MeasureError(f"{target:g} Hz is outside the sweep")
    log_f = np.log(frequency)
    magnitude = np.exp(np.interp(np.log(target), log_f, np.log(np.abs(response))))
    phase = np.interp(np.log(target), log_f, np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def loop_at_carrier(path):
    frequency, (v_out, v_fb, _, i_inj) = measure.read_wrdata(path, 4)
    return at_frequency(frequency, measure.loop_gain(v_out, v_fb, i_inj), CARRIER_HZ)


def commutation_instant(time, clk, gate_n, gate_p, carrier_hz):
    """Mean delay of the gate drives' mid-swing crossings after each clock edge.

    Both edges of both drives count: the N gate rises and the P gate falls as
    clk rises at t = k T, and the reverse at (k + 1/2) T. The first period is
    left out while the buffers leave their operating point.
    """
    time = np.asarray(time, dtype=float)
    half = 0.5 / carrier_hz
    level = 0.5 * (np.max(clk) + np.min(clk))
    delays = []
    for drive in (gate_n, gate_p):
        drive = np.asarray(drive, dtype=float)
        above = drive > level
        for k in np.nonzero(above[1:] != above[:-1])[0]:
            t = time[k] + (level - drive[k]) * (time[k + 1] - time[k]) / (drive[k + 1] - drive[k])
            if t < 2 * half:
                continue
            edge = np.floor(t / half) * half
            delays.append(t - edge)
    if len(delays) < 4:
        raise measure.MeasureError("too few gate-drive edges in the clock run")
    delays = np.array(delays)
    if np.ptp(delays) > 0.25 * half:
        raise measure.MeasureError("gate-drive delays spread over a quarter period")
    return float(np.mean(delays))


def static_levels(channel, parasitic):
    """The model's output at each static level, settled, as the transistor run is read."""
    means = []
    for level in STATIC_LEVELS_FF:
        time = channel.time_grid(SETTLE_S)
        output = channel.output(time, np.full(time.size, level), parasitic)
        means.append(measure.window_mean(time, output, time[-1] - AVERAGE_S, time[-1]))
    return np.array(means)


def model_sensitivity(channel, parasitic):
    means = static_levels(channel, parasitic)
    return 1e3 * measure.slope_fit(STATIC_LEVELS_FF, means)


def model_tone(channel):
    """The function bench's ring motion, +-10 fF at 20 kHz after 25 us."""
    start = 25e-6
    time = channel.time_grid(start + 2 / RING_HZ)
    motion = 10 * np.sin(2 * np.pi * RING_HZ * (time - start)) * (time >= start)
    output = channel.output(time, motion, NOMINAL)
    return measure.tone_phasor(time, output, RING_HZ, start, 2)


def block_figures():
    """Every transistor run the model needs at this corner."""
    figures = {}
    folder = simulate("carrier", "benches/model_carrier.spice",
                      {"cpar": NOMINAL, "cpar_low": LOW}, ["carrier.txt", "carrier_low.txt", "clock.txt"])
    figures["carrier"] = {}
    for parasitic, name in ((NOMINAL, "carrier.txt"), (LOW, "carrier_low.txt")):
        _, gains = measure.read_wrdata(folder / name, 3)
        figures["carrier"][parasitic] = [gain[0] for gain in gains]
    time, (clk, gate_n, gate_p) = measure.read_wrdata(folder / "clock.txt", 3)
    figures["commutation_s"] = commutation_instant(time, clk, gate_n, gate_p, CARRIER_HZ)

    figures["charge_loop"] = {}
    for parasitic in PARASITICS:
        folder = simulate(f"charge_amp_loop_{parasitic}", "benches/charge_amp_loop.spice",
                          {"cpar": parasitic}, ["loop.txt"])
        figures["charge_loop"][parasitic] = loop_at_carrier(folder / "loop.txt")
    folder = simulate("post_amp_loop", "benches/post_amp_loop.spice", {},
                      ["loop.txt", "inverter_loop.txt"])
    figures["post_loop"] = loop_at_carrier(folder / "loop.txt")
    figures["inverter_loop"] = loop_at_carrier(folder / "inverter_loop.txt")

    # the noise bench's low-pass behind a closed gate serves the model too
    folder = simulate("noise", "benches/noise.spice", {},
                      ["noise_tran.txt", "noise_baseband_dc.txt", "noise_baseband_gain.txt"])
    figures["noise"] = post.noise_figures(folder)
    frequency, (ring,) = measure.read_wrdata(folder / "noise_baseband_gain.txt", 1)
    if not np.isclose(frequency[0], RING_HZ):
        raise measure.MeasureError(f"low-pass gain taken at {frequency[0]:g} Hz, not at the ring frequency")
    _, (dc,) = measure.read_wrdata(folder / "noise_baseband_dc.txt", 1)
    figures["lowpass_dc"] = abs(dc[0])
    figures["lowpass_ring"] = ring[0]

    folder = simulate("offset", "benches/offset.spice", {}, ["offset.txt"])
    figures["offset"] = post.offset_figures(folder)
    return figures


def build(figures):
    """The model's parameters from the block figures."""
    charge, direct, inverted = figures["carrier"][NOMINAL]
    charge_amp = ChargeAmp.from_carrier(CARRIER_HZ, charge, figures["charge_loop"][NOMINAL])
    post_amp = FeedbackStage.from_carrier(direct / charge, figures["post_loop"])
    inverter = FeedbackStage.from_carrier(inverted / direct, figures["inverter_loop"])
    lowpass = LowPass.from_response(figures["lowpass_dc"], RING_HZ, figures["lowpass_ring"])
    offset_v = 1e-3 * figures["offset"]["offset_mv"]
    return Channel(charge_amp, figures["charge_loop"], post_amp, inverter,
                   figures["commutation_s"], lowpass, offset_v)


def report(figures, channel):
    results = {}
    transistor = figures["offset"]["offset_sens_mv_per_ff"]
    sensitivity = model_sensitivity(channel, NOMINAL)
    low = model_sensitivity(channel, LOW)
    predicted = channel.charge_amp.gain(CARRIER_HZ, channel.charge_loop_gain[LOW])
    measured = figures["carrier"][LOW][0]

    # blocks
    charge = figures["carrier"][NOMINAL][0]
    results["ci_pf"] = 1e12 * channel.charge_amp.integrating_f
    results["r_mohm"] = 1e-6 * channel.charge_amp.resistor_ohm
    results["ca_gain_mv_per_ff"] = 1e3 * abs(charge)
    results["ca_phase_deg"] = np.degrees(np.angle(charge))
    results["ca_loop_gain_db"] = 20 * np.log10(abs(channel.charge_loop_gain[NOMINAL]))
    results["ca_prediction_error_pct"] = 100 * abs(predicted / measured - 1)
    results["post_gain"] = abs(channel.post_amp.gain)
    results["post_phase_deg"] = np.degrees(np.angle(channel.post_amp.gain))
    results["inverter_gain"] = abs(channel.inverter.gain)
    results["inverter_phase_deg"] = np.degrees(np.angle(channel.inverter.gain))
    results["commutation_ns"] = 1e9 * channel.commutation_s
    results["carrier_lag_deg"] = channel.carrier_lag_deg(NOMINAL)
    results["lowpass_dc_gain"] = channel.lowpass.dc_gain
    results["lowpass_corner_khz"] = 1e-3 * channel.lowpass.corner_hz
    results["lowpass_q"] = channel.lowpass.quality
    results["lowpass_phase_deg"] = np.degrees(np.angle(figures["lowpass_ring"]))

    # sensitivity against the transistors
    results["transistor_sens_mv_per_ff"] = transistor
    results["sens_mv_per_ff"] = sensitivity
    results["sens_formula_mv_per_ff"] = 1e3 * channel.demodulated_gain(NOMINAL)
    results["sens_error_pct"] = measure.change_pct(transistor, sensitivity)
    results["sens_change_pct"] = measure.change_pct(low, sensitivity)
    tone = model_tone(channel)
    results["tone_mv"] = 1e3 * abs(tone)
    results["tone_phase_deg"] = np.degrees(np.angle(tone))
    results["offset_ff"] = figures["offset"]["offset_ff"]

    # rate channel
    noise = figures["noise"]
    results["noise_af_rthz"] = noise["noise_af_rthz"]
    results["chopped_noise_af_rthz"] = noise["chopped_noise_af_rthz"]
    results["baseband_noise_af_rthz"] = noise["baseband_noise_af_rthz"]
    baseband = rate.Baseband(1e-3 * sensitivity, channel.lowpass, noise["noise_af_rthz"])
    results.update(rate.rate_figures(baseband))
    for part in ("chopped", "baseband"):
        alone = rate.Baseband(1e-3 * sensitivity, channel.lowpass,
                              noise[f"{part}_noise_af_rthz"])
        results[f"snr_{part}_db"] = rate.snr_db(alone)
    return results


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        figures = block_figures()
        channel = build(figures)
        results = report(figures, channel)
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
