"""Model bench, run by signoff once a corner: python3 -m model.bench."""

import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from readout import measure, post

from . import noise, rate
from .channel import CARRIER_HZ, CARRIER_PEAK_V, ChargeAmp, Channel, FeedbackStage, LowPass

CELLS = ("bias", "charge_amp", "post_amp", "demodulator", "lowpass")
NOMINAL = "2p"
LOW = "0.5p"
PARASITICS = (LOW, NOMINAL)
RING_HZ = rate.RING_HZ

# lowest point of the loop benches' sweeps, where their OTA gains are flat
DC_HZ = 100.0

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


def loop_response(path):
    """Frequencies, loop gain T and OTA gain A of a loop bench's file."""
    frequency, (v_out, v_fb, v_diff, i_inj) = measure.read_wrdata(path, 4)
    gain = measure.loop_gain(v_out, v_fb, i_inj)
    return frequency, gain, measure.ota_gain(gain, v_fb, v_diff)


def loop_at(path, frequency=CARRIER_HZ):
    """Loop gain T and OTA gain A at one frequency, from a loop bench's file."""
    sweep, gain, ota = loop_response(path)
    return at_frequency(sweep, gain, frequency), at_frequency(sweep, ota, frequency)


def node_runs(path, frequency=CARRIER_HZ):
    """(v_in, v_node, v_fb) of an inverting stage's summing node at one frequency, for each run in the file."""
    sweep, vectors = measure.read_wrdata(path, 6)
    return [tuple(at_frequency(sweep, vector, frequency) for vector in vectors[index:index + 3])
            for index in (0, 3)]


def node_ratio(path, frequency=CARRIER_HZ):
    """v(fb) / v(sense) of the opened charge-amplifier loop at one frequency."""
    sweep, (sense, fb) = measure.read_wrdata(path, 2)
    return at_frequency(sweep, fb / sense, frequency)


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


# instances of each block bench that belong to the block, by their path in
# the channel, and the noise groups of readout.post that each bench holds
# The bias and the 50 ohm sources are counted with the charge amplifier,
# through which they reach the channel most.
CHARGE_AMP_DEVICES = {"xdut": "xchip.xcharge", "xbias": "xchip.xbias", "": ""}
POST_AMP_DEVICES = {"xdut": "xchip.xpost"}
POST_GROUPS = ("post_resistors", "post_ota")
INVERTER_GROUPS = ("inverting_copy",)
BASEBAND_DEVICES = {name: name for name in ("xdemod_bb", "xfilter_bb", "xbias_bb")}

CHARGE_AMP_NOISE = ("ca_transimpedance.txt", "ca_transimpedance_ring.txt", "ca_clock.txt",
                    "ca_noise.raw", "ca_noise_ring.raw")
POST_AMP_NOISE = ("pa_noise.raw", "pa_noise_ring.raw", "inv_noise.raw", "inv_noise_ring.raw")
BASEBAND_NOISE = ("baseband_gain.txt", "baseband_dc.txt", "clock.txt", "injection.txt",
                  "baseband_noise_high.raw", "baseband_noise_low.raw")


def block_runs():
    """Every block bench the model is built from, at this corner; returns their folders."""
    folders = {}
    for parasitic in PARASITICS:
        folders[f"charge_amp_loop_{parasitic}"] = simulate(
            f"charge_amp_loop_{parasitic}", "benches/charge_amp_loop.spice", {"cpar": parasitic},
            ["loop.txt", "node.txt"])
    folders["post_amp_loop"] = simulate(
        "post_amp_loop", "benches/post_amp_loop.spice", {},
        ["loop.txt", "inverter_loop.txt", "network.txt", "inverter_network.txt"])
    folders["charge_amp_noise"] = simulate(
        "charge_amp_noise", "benches/charge_amp_noise.spice", {"cpar": NOMINAL}, list(CHARGE_AMP_NOISE))
    folders["post_amp_noise"] = simulate(
        "post_amp_noise", "benches/post_amp_noise.spice", {"cpar": NOMINAL}, list(POST_AMP_NOISE))

    # the commutator's inputs are held behind the post-amplifier's output resistance
    hold = measure.read_figures(folders["post_amp_noise"] / "run.log", ["post_amp_zout_ohm"])
    folders["baseband_noise"] = simulate(
        "baseband_noise", "benches/baseband_noise.spice", {"hold_ohm": f"{hold['post_amp_zout_ohm']:.6g}"},
        list(BASEBAND_NOISE))
    return folders


def channel_runs():
    """The channel benches the model is compared with, never built from."""
    folders = {}
    folders["carrier"] = simulate("carrier", "benches/model_carrier.spice",
                                  {"cpar": NOMINAL, "cpar_low": LOW}, ["carrier.txt", "carrier_low.txt"])
    folders["noise"] = simulate("noise", "benches/noise.spice", {},
                                ["noise_tran.txt", "noise_tran_zero.txt", "noise_chopped.raw"])
    folders["offset"] = simulate("offset", "benches/offset.spice", {}, ["offset.txt"])
    return folders


def gain_blocks(folders):
    """Parameters of the gain path from the block benches' files.

    It reads the loop benches, the held low-pass and the gate drives alone,
    so no closed-loop gain of the channel can reach the model.
    """
    blocks = {"charge_loop": {}, "charge_ota": {}, "charge_node": {}}
    for parasitic in PARASITICS:
        folder = Path(folders[f"charge_amp_loop_{parasitic}"])
        loop, ota = loop_at(folder / "loop.txt")
        blocks["charge_loop"][parasitic] = loop
        blocks["charge_ota"][parasitic] = ota
        blocks["charge_node"][parasitic] = node_ratio(folder / "node.txt")
    folder = Path(folders["post_amp_loop"])
    blocks["post_loop"], blocks["post_ota"] = loop_at(folder / "loop.txt")
    blocks["inverter_loop"], blocks["inverter_ota"] = loop_at(folder / "inverter_loop.txt")
    blocks["post_node"] = node_runs(folder / "network.txt")
    blocks["inverter_node"] = node_runs(folder / "inverter_network.txt")

    folder = Path(folders["baseband_noise"])
    frequency, (ring,) = measure.read_wrdata(folder / "baseband_gain.txt", 1)
    if not np.isclose(frequency[0], RING_HZ):
        raise measure.MeasureError(f"low-pass gain taken at {frequency[0]:g} Hz, not at the ring frequency")
    _, (dc,) = measure.read_wrdata(folder / "baseband_dc.txt", 1)
    blocks["lowpass_dc"] = abs(dc[0])
    blocks["lowpass_ring"] = ring[0]
    time, (clk, *drives) = measure.read_wrdata(folder / "clock.txt", 5)
    blocks["commutation_s"] = commutation_instant(time, clk, drives, CARRIER_HZ)

    # whole sweeps, for the noise and the offset away from the carrier
    folder = Path(folders[f"charge_amp_loop_{NOMINAL}"])
    sweep, _, ota = loop_response(folder / "loop.txt")
    node_sweep, (sense, fb) = measure.read_wrdata(folder / "node.txt", 2)
    blocks["sweeps"] = {"charge_amp": ((sweep, ota), (node_sweep, fb / sense))}
    folder = Path(folders["post_amp_loop"])
    for name, prefix in (("post_amp", ""), ("inverter", "inverter_")):
        sweep, _, ota = loop_response(folder / f"{prefix}loop.txt")
        blocks["sweeps"][name] = ((sweep, ota), measure.read_wrdata(folder / f"{prefix}network.txt", 6))
    return blocks


def stages(channel, blocks, frequencies):
    """The chopped stages of the model at other frequencies than the carrier.

    Each OTA gain and network comes from its loop bench's sweep at that
    frequency. CI and R stay the carrier's, and the rest of the summing node
    follows from the opened loop's ratio with the nominal parasitic.
    """
    sweeps = blocks["sweeps"]

    def stage(name, frequency):
        (sweep, ota), (network_sweep, vectors) = sweeps[name]
        runs = [tuple(at_frequency(network_sweep, vector, frequency) for vector in vectors[index:index + 3])
                for index in (0, 3)]
        return FeedbackStage.from_node(runs, at_frequency(sweep, ota, frequency))

    (charge_sweep, charge_ota), (node_sweep, ratio) = sweeps["charge_amp"]
    charge_amps = tuple(channel.charge_amp.at(frequency, at_frequency(node_sweep, ratio, frequency),
                                              farads(NOMINAL), at_frequency(charge_sweep, charge_ota, frequency))
                        for frequency in frequencies)
    return noise.Stages(np.asarray(frequencies, dtype=float), charge_amps,
                        tuple(stage("post_amp", frequency) for frequency in frequencies),
                        tuple(stage("inverter", frequency) for frequency in frequencies))


def same_frequencies(found, expected):
    found, expected = np.asarray(found, dtype=float), np.asarray(expected, dtype=float)
    return found.shape == expected.shape and np.allclose(found, expected, rtol=1e-9)


def noise_blocks(folders):
    """Each block's own noise density, offset and clock coupling from its bench's files."""
    blocks = {}

    # charge amplifier, referred to a current into sense through the bench's own transimpedance
    folder = Path(folders["charge_amp_noise"])
    harmonics, (transimpedance,) = measure.read_wrdata(folder / "ca_transimpedance.txt", 1)
    ring, (ring_transimpedance,) = measure.read_wrdata(folder / "ca_transimpedance_ring.txt", 1)
    clock_sweep, (clock_out,) = measure.read_wrdata(folder / "ca_clock.txt", 1)
    if not same_frequencies(clock_sweep, harmonics) or not same_frequencies(ring, [RING_HZ]):
        raise measure.MeasureError(f"{folder}: the transimpedance and clock runs are not at the harmonics "
                                   "and the ring frequency")
    if np.any(transimpedance == 0) or ring_transimpedance[0] == 0:
        raise measure.MeasureError(f"{folder}: zero transimpedance, the noise cannot be referred to sense")
    frequency, densities = post.block_noise(folder, "ca_noise.raw", CHARGE_AMP_DEVICES)
    frequency_ring, at_ring = post.block_noise(folder, "ca_noise_ring.raw", CHARGE_AMP_DEVICES)
    if not same_frequencies(frequency, harmonics) or not same_frequencies(frequency_ring, [RING_HZ]):
        raise measure.MeasureError(f"{folder}: the noise runs are not at the harmonics and the ring frequency")
    blocks["harmonics_hz"] = harmonics
    blocks["transimpedance"] = transimpedance
    blocks["charge_amp_noise"] = {group: (density / np.abs(transimpedance),
                                          at_ring.get(group, np.zeros(1))[0] / abs(ring_transimpedance[0]))
                                  for group, density in densities.items()}
    blocks["clock_coupling"] = clock_out / transimpedance
    figures = measure.read_figures(folder / "run.log", ["ca_offset_mv", "ca_input_offset_mv"])
    blocks["ca_offset_v"] = 1e-3 * figures["ca_offset_mv"]
    blocks["ca_input_offset_v"] = 1e-3 * figures["ca_input_offset_mv"]

    # gain stage at pa_out and inverting copy at pa_inv
    folder = Path(folders["post_amp_noise"])
    for name, raw, groups in (("post_amp_noise", "pa_noise", POST_GROUPS),
                              ("inverter_noise", "inv_noise", INVERTER_GROUPS)):
        frequency, densities = post.block_noise(folder, f"{raw}.raw", POST_AMP_DEVICES, groups)
        frequency_ring, at_ring = post.block_noise(folder, f"{raw}_ring.raw", POST_AMP_DEVICES, groups)
        if not same_frequencies(frequency, harmonics) or not same_frequencies(frequency_ring, [RING_HZ]):
            raise measure.MeasureError(f"{folder}: {raw} is not at the harmonics and the ring frequency")
        blocks[name] = {group: (density, at_ring.get(group, np.zeros(1))[0])
                        for group, density in densities.items()}
    figures = measure.read_figures(folder / "run.log", ["pa_offset_mv", "inv_offset_mv", "pa_out_mv", "pa_inv_mv"])
    for name, value in figures.items():
        blocks[name.replace("_mv", "_v")] = 1e-3 * value

    # commutator and low-pass held at vcm, referred to the low-pass input
    folder = Path(folders["baseband_noise"])
    _, (gain,) = measure.read_wrdata(folder / "baseband_gain.txt", 1)
    held = [post.block_noise(folder, name, BASEBAND_DEVICES)
            for name in ("baseband_noise_high.raw", "baseband_noise_low.raw")]
    groups = set(held[0][1]) | set(held[1][1])
    blocks["baseband_noise"] = {
        group: np.sqrt(sum(run.get(group, np.zeros(1))[0] ** 2 for _, run in held) / 2) / abs(gain[0])
        for group in groups}
    time, (dm_out, hold, carrier) = measure.read_wrdata(folder / "injection.txt", 3)
    periods = 4
    blocks["injection_v"] = measure.window_mean(time, dm_out - hold, time[-1] - periods / carrier[0], time[-1])
    time, (clk, *_) = measure.read_wrdata(folder / "clock.txt", 5)
    blocks["clock_phasors"] = measure.harmonic_phasors(
        time, clk, CARRIER_HZ, time[-1] - periods / CARRIER_HZ, periods, np.round(harmonics / CARRIER_HZ))
    figures = measure.read_figures(folder / "run.log", ["lowpass_offset_mv"])
    blocks["lowpass_offset_v"] = 1e-3 * figures["lowpass_offset_mv"]
    return blocks


def channel_figures(folders):
    """The channel's own figures, for comparison only."""
    figures = {"carrier": {}}
    folder = Path(folders["carrier"])
    for parasitic, name in ((NOMINAL, "carrier.txt"), (LOW, "carrier_low.txt")):
        _, gains = measure.read_wrdata(folder / name, 3)
        figures["carrier"][parasitic] = [gain[0] for gain in gains]
    figures["noise"] = post.noise_figures(folders["noise"])
    figures["offset"] = post.offset_figures(folders["offset"])
    return figures


def build(blocks, offset_v=0.0):
    """The model from block parameters alone: no closed-loop gain of the channel goes in."""
    ratios = {farads(parasitic): blocks["charge_node"][parasitic] for parasitic in PARASITICS}
    charge_amp = ChargeAmp.from_node(ratios, blocks["charge_ota"][NOMINAL])
    post_amp = FeedbackStage.from_node(blocks["post_node"], blocks["post_ota"])
    inverter = FeedbackStage.from_node(blocks["inverter_node"], blocks["inverter_ota"])
    lowpass = LowPass.from_response(blocks["lowpass_dc"], RING_HZ, blocks["lowpass_ring"])
    return Channel(charge_amp, post_amp, inverter, blocks["commutation_s"], lowpass, offset_v)


def model_noise(channel, blocks, own):
    """The channel's noise from each block's own, folded as the channel estimate folds it."""
    nominal = farads(NOMINAL)
    harmonics = stages(channel, blocks, own["harmonics_hz"])
    ring = stages(channel, blocks, [RING_HZ])
    direct, inverted = channel.carrier_gains(nominal)
    folded = noise.demodulated_noise(
        harmonics, ring, nominal, (direct - inverted) / 2, CARRIER_HZ,
        {"charge_amp": (noise.SENSE, own["charge_amp_noise"]),
         "post_amp": (noise.POST_OUT, own["post_amp_noise"]),
         "inverter": (noise.INVERTER_OUT, own["inverter_noise"])},
        own["baseband_noise"])
    return folded, harmonics


def model_offset(channel, blocks, own, harmonics):
    """The output offset from each OTA's own, the commutator's injection and the clock's coupling."""
    dc = stages(channel, blocks, [DC_HZ])
    post_dc, inverter_dc = dc.post_amp[0], dc.inverter[0]
    post_offset = noise.ota_offset(own["pa_offset_v"], own["pa_out_v"], post_dc.ota)
    inverter_offset = noise.ota_offset(own["inv_offset_v"], own["pa_inv_v"], inverter_dc.ota)
    clock = noise.clock_offset(harmonics, farads(NOMINAL), own["clock_coupling"], own["clock_phasors"],
                               channel.commutation_s, CARRIER_HZ)
    parts = noise.output_offset(post_dc, inverter_dc, own["ca_offset_v"], post_offset, inverter_offset,
                                own["injection_v"], clock, own["lowpass_offset_v"], channel.lowpass.dc_gain)
    return parts, {"pa_ota_offset_v": post_offset, "inv_ota_offset_v": inverter_offset}


def prediction_error_pct(predicted, measured):
    """Size of the complex error of a predicted gain, in percent of the measured one."""
    return float(100 * abs(predicted / measured - 1))


# the channel noise bench's groups, by the block bench that holds them
BLOCK_GROUPS = {
    "charge_amp": ("input_pair", "mirror", "tail", "second_stage", "r_chain", "other", "bias", "sources"),
    "post_amp": ("post_resistors", "post_ota"),
    "inverter": ("inverting_copy",),
    "baseband": ("commutator", "lowpass_resistors", "lowpass_follower"),
}


def by_block(groups):
    """Group densities summed in power into the block benches that hold them."""
    return {block: float(np.sqrt(sum(groups.get(group, 0.0) ** 2 for group in names)))
            for block, names in BLOCK_GROUPS.items()}


def report(blocks, own, compared, channel, noise_model, offset_parts, offsets):
    """Every figure of the model bench. blocks and own come from the block
    benches, compared from the channel benches, which the model only meets here."""
    results = {}
    transistor = compared["offset"]["offset_sens_mv_per_ff"]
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
    results["lowpass_phase_deg"] = np.degrees(np.angle(blocks["lowpass_ring"]))

    # predictions of what the model never takes: the loop gains of the
    # loop benches, the charge amplifier's transimpedance in its noise bench
    # and the channel's carrier gains
    results["ca_loop_error_pct"] = max(prediction_error_pct(charge_amp.loop_gain(farads(parasitic)),
                                                            blocks["charge_loop"][parasitic])
                                       for parasitic in PARASITICS)
    results["post_loop_error_pct"] = prediction_error_pct(channel.post_amp.loop_gain, blocks["post_loop"])
    results["inverter_loop_error_pct"] = prediction_error_pct(channel.inverter.loop_gain, blocks["inverter_loop"])
    results["ca_transimpedance_error_pct"] = prediction_error_pct(charge_amp.transimpedance(nominal),
                                                                  own["transimpedance"][0])
    for parasitic, label in ((NOMINAL, ""), (LOW, "_low")):
        charge, direct, inverted = compared["carrier"][parasitic]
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

    # each block's own noise and offset, as its bench gives them
    omega = 2 * np.pi * CARRIER_HZ
    sense = np.sqrt(sum(density[0] ** 2 for density, _ in own["charge_amp_noise"].values()))
    results["ca_noise_af_rthz"] = 1e18 * sense / (omega * CARRIER_PEAK_V)
    results["pa_noise_nv_rthz"] = 1e9 * np.sqrt(sum(d[0] ** 2 for d, _ in own["post_amp_noise"].values()))
    results["inv_noise_nv_rthz"] = 1e9 * np.sqrt(sum(d[0] ** 2 for d, _ in own["inverter_noise"].values()))
    results["inv_noise_ring_nv_rthz"] = 1e9 * np.sqrt(sum(r ** 2 for _, r in own["inverter_noise"].values()))
    results["baseband_noise_nv_rthz"] = 1e9 * np.sqrt(sum(d ** 2 for d in own["baseband_noise"].values()))
    results["clock_coupling_ff"] = 1e15 * own["clock_coupling"][0].imag / omega
    results["ca_offset_mv"] = 1e3 * own["ca_offset_v"]
    results["ca_input_offset_mv"] = 1e3 * own["ca_input_offset_v"]
    results["pa_ota_offset_mv"] = 1e3 * offsets["pa_ota_offset_v"]
    results["inv_ota_offset_mv"] = 1e3 * offsets["inv_ota_offset_v"]
    results["lowpass_offset_mv"] = 1e3 * own["lowpass_offset_v"]
    results["injection_mv"] = 1e3 * own["injection_v"]

    # noise, the model's against the channel noise bench's
    channel_noise = compared["noise"]
    results["model_noise_af_rthz"] = noise_model["noise"]
    results["channel_noise_af_rthz"] = channel_noise["noise_af_rthz"]
    results["noise_difference_pct"] = 100 * (noise_model["noise"] / channel_noise["noise_af_rthz"] - 1)
    for part in ("chopped", "straight", "baseband"):
        results[f"model_{part}_noise_af_rthz"] = noise_model["parts"][part]
        results[f"channel_{part}_noise_af_rthz"] = channel_noise[f"{part}_noise_af_rthz"]
    results["model_harmonics_summed"] = noise_model["harmonics_summed"]
    results["channel_harmonics_summed"] = channel_noise["harmonics_summed"]
    channel_groups = {name[len("noise_"):-len("_af_rthz")]: value for name, value in channel_noise.items()
                      if name.startswith("noise_") and name.endswith("_af_rthz") and name != "noise_af_rthz"}
    for block, model_value in by_block(noise_model["groups"]).items():
        results[f"model_noise_{block}_af_rthz"] = model_value
        results[f"channel_noise_{block}_af_rthz"] = by_block(channel_groups)[block]
    for group in sorted(set(noise_model["groups"]) | set(channel_groups),
                        key=lambda name: -channel_groups.get(name, 0.0)):
        results[f"model_noise_{group}_af_rthz"] = noise_model["groups"].get(group, 0.0)
        results[f"channel_noise_{group}_af_rthz"] = channel_groups.get(group, 0.0)

    # offset, the model's against the channel offset bench's
    model_offset_v = sum(offset_parts.values())
    for part, value in offset_parts.items():
        results[f"offset_{part}_mv"] = 1e3 * value
    results["model_offset_mv"] = 1e3 * model_offset_v
    results["model_offset_ff"] = 1e3 * model_offset_v / sensitivity
    results["channel_offset_ff"] = compared["offset"]["offset_ff"]
    results["offset_difference_ff"] = results["model_offset_ff"] - results["channel_offset_ff"]

    # the datasheet's and the plot's names for the model's own noise and offset
    results["noise_af_rthz"] = noise_model["noise"]
    results["offset_ff"] = results["model_offset_ff"]

    # rate channel on the model's own noise
    baseband = rate.Baseband(1e-3 * sensitivity, channel.lowpass, noise_model["noise"])
    results.update(rate.rate_figures(baseband))
    for part in ("chopped", "straight", "baseband"):
        alone = rate.Baseband(1e-3 * sensitivity, channel.lowpass, noise_model["parts"][part])
        results[f"snr_{part}_db"] = rate.snr_db(alone)
    return results


def model_figures():
    """Block benches, the model built from them, and the channel benches it is compared with."""
    folders = block_runs()
    blocks = gain_blocks(folders)
    own = noise_blocks(folders)
    channel = build(blocks)
    noise_model, harmonics = model_noise(channel, blocks, own)
    offset_parts, offsets = model_offset(channel, blocks, own, harmonics)
    channel = replace(channel, offset_v=sum(offset_parts.values()))
    compared = channel_figures(channel_runs())
    return report(blocks, own, compared, channel, noise_model, offset_parts, offsets)


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        results = model_figures()
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
