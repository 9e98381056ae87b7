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


def farads(text):
    """A parasitic as the benches are given it ("0.5p") in F."""
    if not text.endswith("p"):
        raise ValueError(f"parasitic {text!r} is not in pF")
    return float(text[:-1]) * 1e-12


def loop_at_carrier(path):
    """Loop gain T and OTA gain A at the carrier, from a loop bench's file."""
    frequency, (v_out, v_fb, v_diff, i_inj) = measure.read_wrdata(path, 4)
    gain = measure.loop_gain(v_out, v_fb, i_inj)
    ota = measure.ota_gain(gain, v_fb, v_diff)
    return at_frequency(frequency, gain, CARRIER_HZ), at_frequency(frequency, ota, CARRIER_HZ)


def node_runs(path):
    """(v_in, v_node, v_fb) of an inverting stage's summing node at the carrier, for each run in the file."""
    frequency, vectors = measure.read_wrdata(path, 6)
    return [tuple(at_frequency(frequency, vector, CARRIER_HZ) for vector in vectors[index:index + 3])
            for index in (0, 3)]


def commutation_instant(time, clk, drives, carrier_hz):
    """Mean delay of the gate drives' mid-swing crossings after each clock edge.

    Every edge of every drive counts: on each clock edge one gate's drives
    break and the other's make, so their mean falls between the break and
    the make. The first period is left out while the buffers leave their
    operating point.
    """
    time = np.asarray(time, dtype=float)
    half = 0.5 / carrier_hz
    level = 0.5 * (np.max(clk) + np.min(clk))
    delays = []
    for drive in drives:
        drive = np.asarray(drive, dtype=float)
        above = drive > level
        for k in np.nonzero(above[1:] != above[:-1])[0]:
            t = time[k] + (level - drive[k]) * (time[k + 1] - time[k]) / (drive[k + 1] - drive[k])
            if t < 2 * half:
                continue
            edge = np.floor(t / half) * half
            delays.append(t - edge)
    if len(delays) < 2 * len(drives):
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
    output = channel.output(time, motion, farads(NOMINAL))
    return measure.tone_phasor(time, output, RING_HZ, start, 2)


def block_figures():
    """Every transistor run the model needs at this corner."""
    figures = {}

    # block parameters
    figures["charge_loop"], figures["charge_ota"], figures["charge_node"] = {}, {}, {}
    for parasitic in PARASITICS:
        folder = simulate(f"charge_amp_loop_{parasitic}", "benches/charge_amp_loop.spice",
                          {"cpar": parasitic}, ["loop.txt", "node.txt"])
        loop, ota = loop_at_carrier(folder / "loop.txt")
        frequency, (sense, fb) = measure.read_wrdata(folder / "node.txt", 2)
        figures["charge_loop"][parasitic] = loop
        figures["charge_ota"][parasitic] = ota
        figures["charge_node"][parasitic] = at_frequency(frequency, fb / sense, CARRIER_HZ)
    folder = simulate("post_amp_loop", "benches/post_amp_loop.spice", {},
                      ["loop.txt", "inverter_loop.txt", "network.txt", "inverter_network.txt"])
    figures["post_loop"], figures["post_ota"] = loop_at_carrier(folder / "loop.txt")
    figures["inverter_loop"], figures["inverter_ota"] = loop_at_carrier(folder / "inverter_loop.txt")
    figures["post_node"] = node_runs(folder / "network.txt")
    figures["inverter_node"] = node_runs(folder / "inverter_network.txt")

    # the noise bench's low-pass behind a closed gate serves the model too
    folder = simulate("noise", "benches/noise.spice", {},
                      ["noise_tran.txt", "noise_tran_zero.txt", "noise_baseband_dc.txt", "noise_baseband_gain.txt"])
    figures["noise"] = post.noise_figures(folder)
    frequency, (ring,) = measure.read_wrdata(folder / "noise_baseband_gain.txt", 1)
    if not np.isclose(frequency[0], RING_HZ):
        raise measure.MeasureError(f"low-pass gain taken at {frequency[0]:g} Hz, not at the ring frequency")
    _, (dc,) = measure.read_wrdata(folder / "noise_baseband_dc.txt", 1)
    figures["lowpass_dc"] = abs(dc[0])
    figures["lowpass_ring"] = ring[0]

    # the clock buffers, and the channel's carrier gains, which the model
    # predicts and is checked against but never takes
    folder = simulate("carrier", "benches/model_carrier.spice",
                      {"cpar": NOMINAL, "cpar_low": LOW}, ["carrier.txt", "carrier_low.txt", "clock.txt"])
    figures["carrier"] = {}
    for parasitic, name in ((NOMINAL, "carrier.txt"), (LOW, "carrier_low.txt")):
        _, gains = measure.read_wrdata(folder / name, 3)
        figures["carrier"][parasitic] = [gain[0] for gain in gains]
    time, (clk, *drives) = measure.read_wrdata(folder / "clock.txt", 5)
    figures["commutation_s"] = commutation_instant(time, clk, drives, CARRIER_HZ)

    # the transistor reference and the offset
    folder = simulate("offset", "benches/offset.spice", {}, ["offset.txt"])
    figures["offset"] = post.offset_figures(folder)
    return figures


def build(figures):
    """The model from block parameters alone: no closed-loop gain of the channel goes in."""
    ratios = {farads(parasitic): figures["charge_node"][parasitic] for parasitic in PARASITICS}
    charge_amp = ChargeAmp.from_node(ratios, figures["charge_ota"][NOMINAL])
    post_amp = FeedbackStage.from_node(figures["post_node"], figures["post_ota"])
    inverter = FeedbackStage.from_node(figures["inverter_node"], figures["inverter_ota"])
    lowpass = LowPass.from_response(figures["lowpass_dc"], RING_HZ, figures["lowpass_ring"])
    offset_v = 1e-3 * figures["offset"]["offset_mv"]
    return Channel(charge_amp, post_amp, inverter, figures["commutation_s"], lowpass, offset_v)


def prediction_error_pct(predicted, measured):
    """Size of the complex error of a predicted gain, in percent of the measured one."""
    return float(100 * abs(predicted / measured - 1))


def report(figures, channel):
    results = {}
    transistor = figures["offset"]["offset_sens_mv_per_ff"]
    nominal, low = farads(NOMINAL), farads(LOW)
    sensitivity = model_sensitivity(channel, nominal)
    low_sensitivity = model_sensitivity(channel, low)

    # block parameters
    charge_amp = channel.charge_amp
    results["ci_pf"] = 1e12 * charge_amp.integrating_f
    results["r_mohm"] = 1e-6 * charge_amp.resistor_ohm
    results["node_rest_pf"] = 1e12 * charge_amp.rest_s.imag / (2 * np.pi * CARRIER_HZ)
    results["node_rest_us"] = 1e6 * charge_amp.rest_s.real
    results["ca_ota_gain_db"] = 20 * np.log10(abs(charge_amp.ota))
    results["ca_ota_phase_deg"] = np.degrees(np.angle(charge_amp.ota))
    results["ca_loop_gain_db"] = 20 * np.log10(abs(charge_amp.loop_gain(nominal)))
    results["post_ideal_gain"] = abs(channel.post_amp.ideal)
    results["post_ideal_phase_deg"] = np.degrees(np.angle(-channel.post_amp.ideal))
    results["post_loop_gain_db"] = 20 * np.log10(abs(channel.post_amp.loop_gain))
    results["inverter_ideal_gain"] = abs(channel.inverter.ideal)
    results["inverter_loop_gain_db"] = 20 * np.log10(abs(channel.inverter.loop_gain))
    results["commutation_ns"] = 1e9 * channel.commutation_s
    results["lowpass_dc_gain"] = channel.lowpass.dc_gain
    results["lowpass_corner_khz"] = 1e-3 * channel.lowpass.corner_hz
    results["lowpass_q"] = channel.lowpass.quality
    results["lowpass_phase_deg"] = np.degrees(np.angle(figures["lowpass_ring"]))

    # predictions of what the model never takes: the loop gains of the
    # loop benches and the channel's carrier gains
    results["ca_loop_error_pct"] = max(prediction_error_pct(charge_amp.loop_gain(farads(parasitic)),
                                                            figures["charge_loop"][parasitic])
                                       for parasitic in PARASITICS)
    results["post_loop_error_pct"] = prediction_error_pct(channel.post_amp.loop_gain, figures["post_loop"])
    results["inverter_loop_error_pct"] = prediction_error_pct(channel.inverter.loop_gain, figures["inverter_loop"])
    for parasitic, label in ((NOMINAL, ""), (LOW, "_low")):
        charge, direct, inverted = figures["carrier"][parasitic]
        direct_model, inverted_model = channel.carrier_gains(farads(parasitic))
        results[f"ca_gain_error{label}_pct"] = prediction_error_pct(charge_amp.gain(farads(parasitic)), charge)
        results[f"pa_gain_error{label}_pct"] = prediction_error_pct(direct_model, direct)
        results[f"inv_gain_error{label}_pct"] = prediction_error_pct(inverted_model, inverted)
    results["carrier_lag_deg"] = channel.carrier_lag_deg(nominal)

    # sensitivity against the transistors
    results["transistor_sens_mv_per_ff"] = transistor
    results["sens_mv_per_ff"] = sensitivity
    results["sens_formula_mv_per_ff"] = 1e3 * channel.demodulated_gain(nominal)
    results["sens_error_pct"] = measure.change_pct(transistor, sensitivity)
    results["sens_change_pct"] = measure.change_pct(low_sensitivity, sensitivity)
    tone = model_tone(channel)
    results["tone_mv"] = 1e3 * abs(tone)
    results["tone_phase_deg"] = np.degrees(np.angle(tone))
    results["offset_ff"] = figures["offset"]["offset_ff"]

    # rate channel
    noise = figures["noise"]
    results["noise_af_rthz"] = noise["noise_af_rthz"]
    for part in ("chopped", "straight", "baseband"):
        results[f"{part}_noise_af_rthz"] = noise[f"{part}_noise_af_rthz"]
    baseband = rate.Baseband(1e-3 * sensitivity, channel.lowpass, noise["noise_af_rthz"])
    results.update(rate.rate_figures(baseband))
    for part in ("chopped", "straight", "baseband"):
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
