"""Post-processing of the channel benches: python3 -m readout.post BENCH.

Reads the wrdata files that the deck left in $SIGNOFF_DIR (or the current
folder) and prints each figure as `name = value`. Any file that is missing
or unreadable ends the run with a non-zero status.
"""

import glob
import os
import re
import sys

import numpy as np

from . import measure

FULL_SCALE_FF = 10.0
VCM = 0.45

# staircase timing shared with the decks
AVERAGE_S = 5e-6

# working window of the bias core current over every corner (PTAT over R)
REFERENCE_UA = (5.0, 20.0)

# the start-up gate must end below this share of the supply
START_UP_RELEASED = 0.2


def _path(name, folder=None):
    return os.path.join(folder or os.environ.get("SIGNOFF_DIR", "."), name)


def _print(name, value):
    print(f"{name} = {value:.6g}")


def loop():
    files = sorted(glob.glob(_path("*loop.txt")))
    if not files:
        raise measure.MeasureError("no *loop.txt in the run folder")
    for path in files:
        prefix = os.path.basename(path)[:-len("loop.txt")]
        freq, (v_out, v_fb, v_diff, i_inj) = measure.read_wrdata(path, 4)
        gain = measure.loop_gain(v_out, v_fb, i_inj)
        margin, crossover = measure.phase_margin(freq, gain)
        ota = measure.ota_gain(gain, v_fb, v_diff)
        _print(prefix + "phase_margin_deg", margin)
        _print(prefix + "crossover_mhz", crossover / 1e6)
        _print(prefix + "gbw_mhz", measure.unity_gain_frequency(freq, ota) / 1e6)
        _print(prefix + "dc_gain_db", 20 * np.log10(measure.dc_gain(freq, ota)))


def _levels(name, settling=1, folder=None):
    time, (v_out, delta) = measure.read_wrdata(_path(name, folder), 2)
    return measure.level_means(time, delta, v_out, AVERAGE_S, settling)


def transfer():
    slope, nonlinearity = measure.transfer_fit(*_levels("transfer.txt"), FULL_SCALE_FF)
    _print("sens_mv_per_ff", 1e3 * slope)
    _print("nonlinearity_pct", nonlinearity)


def parasitic():
    low = 1e3 * measure.slope_fit(*_levels("parasitic_low.txt"))
    high = 1e3 * measure.slope_fit(*_levels("parasitic_high.txt"))
    _print("sens_low_mv_per_ff", low)
    _print("sens_high_mv_per_ff", high)
    _print("sens_change_pct", measure.change_pct(low, high))


def function():
    time, (v_out,) = measure.read_wrdata(_path("function.txt"), 1)
    start, frequency = 25e-6, 20e3
    tone = measure.tone_phasor(time, v_out, frequency, start, 2)
    _print("tone_mv", 1e3 * abs(tone))
    _print("tone_phase_deg", np.degrees(np.angle(tone)))


def offset_figures(folder=None):
    levels, means = _levels("offset.txt", settling=0, folder=folder)
    if levels.size != 2 or levels[0] != 0 or levels[1] == 0:
        raise measure.MeasureError(f"offset run holds levels {levels}, expected 0 then a step")
    sensitivity = (means[1] - means[0]) / levels[1]
    return {"offset_mv": 1e3 * (means[0] - VCM),
            "offset_sens_mv_per_ff": 1e3 * sensitivity,
            "offset_ff": (means[0] - VCM) / sensitivity}


def offset():
    for name, value in offset_figures().items():
        _print(name, value)


# device groups of the noise table, in the order tried, by instance path
# (the extracted core carries the schematic's names, see layout/merge_fingers.py)
NOISE_GROUPS = (
    ("input_pair", r"^xchip\.xcharge\.xm[12][ab]?$"),
    ("mirror", r"^xchip\.xcharge\.xm[34]$"),
    ("tail", r"^xchip\.xcharge\.(xm7|x[rc](tail|load)_filter)$"),
    ("second_stage", r"^xchip\.xcharge\.(xm5|xm6|xrz|xcc)$"),
    ("r_chain", r"^xchip\.xcharge\.xr\d$"),
    ("post_resistors", r"^xchip\.xpost\.xr[12]"),
    ("inverting_copy", r"^xchip\.xpost\.(\w+_inv|xrin\w*|xrfb\w*)$"),
    ("post_ota", r"^xchip\.xpost\."),
    ("commutator", r"^(xchip\.xdemod|xdemod_bb)\."),
    ("lowpass_resistors", r"^(xchip\.xfilter|xfilter_bb)\.xr[12]"),
    ("lowpass_follower", r"^(xchip\.xfilter|xfilter_bb)\."),
    ("bias", r"^(xchip\.xbias|xbias_bb)\."),
    ("sources", r"^r(vcm|carp|carn|clk)$"),
)


def noise_group(path):
    for name, pattern in NOISE_GROUPS:
        if re.search(pattern, path):
            return name
    return "other"


def _noise_run(folder, name):
    """Frequencies, total density and each device's density of a written noise run."""
    names, values = measure.read_raw(_path(name, folder))
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise measure.MeasureError(f"{name}: no frequency or onoise_spectrum")
    total = values[:, names.index("onoise_spectrum")]
    return values[:, 0], total, measure.noise_sources(names, values, total)


def block_noise(folder, name, instances, groups=None):
    """Frequencies and each device group's density in a block bench's noise run.

    instances maps each instance of the bench that belongs to the block to
    its path in the channel (xdut to xchip.xcharge), so that the groups are
    those of NOISE_GROUPS. The key "" takes the bench's top-level devices
    (the 50 ohm sources) as they are. Devices under any other instance are
    left out, and so are groups not in `groups` where it is given.
    """
    frequency, _, sources = _noise_run(folder, name)
    found = {}
    for path, density in sources.items():
        instance, dot, rest = path.partition(".")
        if not dot:
            instance, rest = "", path
        if instance not in instances:
            continue
        channel_path = f"{instances[instance]}.{rest}" if instances[instance] else rest
        group = noise_group(channel_path)
        if groups is not None and group not in groups:
            continue
        found[group] = found.get(group, 0.0) + density ** 2
    if not found:
        raise measure.MeasureError(f"{name}: no device of {', '.join(instances)} in the run")
    return frequency, {group: np.sqrt(power) for group, power in found.items()}


def noise_figures(folder=None):
    """Input-referred noise of the channel, in aF/rtHz, from .noise.

    The commutator output is sq (pa_out - pa_inv)/2 + (pa_out + pa_inv)/2.
    The chopped half difference folds from the odd harmonics of the carrier
    (measure.demodulated_density), the half sum reaches baseband as it is,
    and the commutator and low-pass add their own noise after both. Each
    part is taken at 20 kHz where it is not folded, and referred through the
    demodulated gain (2/pi) G of the half difference. The same weights split
    the total among the device groups of NOISE_GROUPS.
    """
    _, (gain,) = measure.read_wrdata(_path("noise_ac.txt", folder), 1)
    harmonics, density, chopped_sources = _noise_run(folder, "noise_chopped.raw")
    _, straight, straight_sources = _noise_run(folder, "noise_straight.raw")
    _, (baseband_gain,) = measure.read_wrdata(_path("noise_baseband_gain.txt", folder), 1)
    held = [_noise_run(folder, name) for name in ("noise_baseband_high.raw", "noise_baseband_low.raw")]
    time, (v_chopped, delta, carrier) = measure.read_wrdata(_path("noise_tran.txt", folder), 3)
    zero_time, (v_zero, zero_delta, _) = measure.read_wrdata(_path("noise_tran_zero.txt", folder), 3)
    frequency = carrier[0]
    ac_gain = abs(gain[0])
    if not np.allclose(delta, delta[0]) or delta[0] == 0:
        raise measure.MeasureError("transient run needs one constant nonzero imbalance")
    if np.any(zero_delta != 0):
        raise measure.MeasureError("the transient run without imbalance has one")
    if ac_gain == 0 or abs(baseband_gain[0]) == 0:
        raise measure.MeasureError("zero gain, the noise cannot be referred to the input")
    periods = 10
    start = min(time[-1], zero_time[-1]) - periods / frequency
    tone = (measure.tone_phasor(time, v_chopped, frequency, start, periods)
            - measure.tone_phasor(zero_time, v_zero, frequency, start, periods))
    tran_gain = abs(tone) / abs(delta[0])

    folded, last = measure.demodulated_density(harmonics, density, frequency)
    odd = np.arange(1, 2 * harmonics.size, 2)
    weights = np.where(odd <= last, 8 / (np.pi * odd) ** 2, 0.0)
    to_af = 1e3 / (2 / np.pi * ac_gain)
    baseband_power = 1 / abs(baseband_gain[0]) ** 2 / 2

    groups = {}
    for sources, scale in ((chopped_sources, weights), (straight_sources, 1.0)):
        for path, source in sources.items():
            groups[noise_group(path)] = groups.get(noise_group(path), 0.0) + np.sum(scale * source ** 2)
    for _, _, sources in held:
        for path, source in sources.items():
            groups[noise_group(path)] = groups.get(noise_group(path), 0.0) + baseband_power * source[0] ** 2
    baseband = np.sqrt(baseband_power * sum(run[1][0] ** 2 for run in held))

    parts = {"chopped_noise_af_rthz": to_af * folded,
             "straight_noise_af_rthz": to_af * straight[0],
             "baseband_noise_af_rthz": to_af * baseband}
    figures = {"ac_gain_mv_per_ff": 1e3 * ac_gain,
               "tran_gain_mv_per_ff": 1e3 * tran_gain,
               "gain_agreement_pct": measure.change_pct(tran_gain, ac_gain),
               "output_noise_nv_rthz": 1e9 * density[0],
               "carrier_noise_af_rthz": 1e3 * density[0] / ac_gain,
               "harmonics_summed": last,
               **parts,
               "noise_af_rthz": np.sqrt(sum(value ** 2 for value in parts.values()))}
    for name, power in sorted(groups.items(), key=lambda item: -item[1]):
        figures[f"noise_{name}_af_rthz"] = to_af * np.sqrt(power)
    return figures


def noise():
    for name, value in noise_figures().items():
        _print(name, value)


def startup():
    """Settling of the bias core current to 2% of its working value.

    The working value is the current at the end of the run, accepted only
    where it lies in the working window and the start-up gate has released.
    A bias that stays dead, or starts in a wrong state, has not settled
    within the run: settle_us then prints the run's length, a lower bound
    that fails the row, and the reason goes to stderr.
    """
    time, (v_resistor, siemens, kick, supply) = measure.read_wrdata(_path("startup.txt"), 4)
    current = v_resistor * siemens
    final = current[-1]
    _print("ref_current_ua", 1e6 * final)
    _print("kick_share", kick[-1] / supply[-1])
    low, high = REFERENCE_UA
    reasons = []
    if not low <= 1e6 * final <= high:
        reasons.append(f"reference current {1e6 * final:.3g} uA is outside its working window {low:g} to {high:g} uA")
    if kick[-1] > START_UP_RELEASED * supply[-1]:
        reasons.append(f"start-up branch still on at the end (kick {kick[-1]:.3g} V)")
    if reasons:
        for reason in reasons:
            print(f"not settled: {reason}", file=sys.stderr)
        print("settle_us below is the run's length, a lower bound", file=sys.stderr)
        _print("settle_us", 1e6 * time[-1])
        return
    _print("settle_us", 1e6 * measure.settle_time(time, current, final, 0.02))


# every device whose saturation margin the headroom deck prints, by OTA
HEADROOM_DEVICES = {
    "ca": ("xm1a", "xm2a", "xm7", "xm6", "xm3", "xm4", "xm5"),
    "pa": ("xmpos", "xmneg", "xmtail", "xmload", "xmdiode", "xmmirror", "xmcas_diode", "xmcas_mirror", "xmdrive"),
    "inv": ("xmpos_inv", "xmneg_inv", "xmtail_inv", "xmload_inv", "xmdiode_inv", "xmmirror_inv", "xmdrive_inv"),
    "lp": ("xm1", "xm2", "xmt", "xm7", "xm3", "xm4", "xm6"),
    "lp_hi": ("xm1", "xm2", "xmt", "xm7", "xm3", "xm4", "xm6"),
}


def headroom_worst(folder=None):
    """Least saturation margin over every device that the headroom deck reads,
    and the device's name.

    The margins are the deck's own lines in its ngspice log. A device that
    is missing, or printed as no number, fails the run.
    """
    names = [f"{ota}_{device}_margin_v" for ota, devices in HEADROOM_DEVICES.items() for device in devices]
    margins = measure.read_figures(_path("run.log", folder), names)
    worst = min(names, key=margins.get)
    return margins[worst], worst[:-len("_margin_v")]


def headroom():
    margin, device = headroom_worst()
    _print("worst_margin_v", margin)
    print(f"least margin: {device}", file=sys.stderr)


# power-down bench: the wake-up band is 1% of the +-10 fF range at 6.37 mV/fF
WAKE_BAND_V = 0.64e-3
LEVEL_S = 5e-6
OFF_S = 10e-6


def power_down_figures(folder=None):
    """Supply current while off, the levels that the off state leaves, the
    wake-up time and the output's return, from one run that takes en low
    and high again with the clock running.

    en must fall once and rise once, at half the supply. The current while
    off is the mean over OFF_S, and each level the mean over LEVEL_S, before
    en falls, while off, and at the end of the run. The windows before an
    en edge end one carrier period short of it. The
    wake-up is the time from en rising until the output, averaged over each
    carrier period, stays within WAKE_BAND_V of its level at the end.
    """
    time, (carrier, out, idd, enable, supply, kick, *drives, follower_in) = \
        measure.read_wrdata(_path("power_down.txt", folder), 11)
    period = 1 / carrier[0]
    edges = measure.crossings(time, enable, 0.5 * supply[-1])
    if [sign for _, sign in edges] != [-1, 1]:
        raise measure.MeasureError(f"en must fall once and then rise once, it has edges {edges}")
    (low, _), (high, _) = edges
    if high - low < OFF_S + period or time[-1] - high < 2 * LEVEL_S or low - time[0] < LEVEL_S + period:
        raise measure.MeasureError("the run is too short around the power-down")

    # windows end a carrier period short of each en edge, clear of its switching
    def mean(value, stop, span):
        return measure.window_mean(time, value, stop - period - span, stop - period)

    before = mean(out, low, LEVEL_S)
    after = measure.window_mean(time, out, time[-1] - LEVEL_S, time[-1])
    grid, baseband = measure.running_mean(time, out, period)
    woken = grid >= high
    wake = measure.settle_within(grid[woken], baseband[woken], after, WAKE_BAND_V) - high
    figures = {"idd_on_ma": 1e3 * mean(idd, low, LEVEL_S),
               "idd_off_ua": 1e6 * mean(idd, high, OFF_S),
               "out_off_mv": 1e3 * mean(out, high, LEVEL_S),
               "follower_in_off_v": mean(follower_in, high, LEVEL_S),
               "kick_off_v": mean(kick, high, LEVEL_S)}
    for name, drive in zip(("gate_n_in", "gate_p_in", "gate_n_inv", "gate_p_inv"), drives):
        figures[f"{name}_off_v"] = mean(drive, high, LEVEL_S)
    figures.update({"out_before_v": before, "out_after_v": after,
                    "return_mv": 1e3 * (after - before), "wake_up_us": 1e6 * wake})
    return figures


def power_down():
    for name, value in power_down_figures().items():
        _print(name, value)


BENCHES = {
    "loop": loop, "transfer": transfer, "parasitic": parasitic,
    "function": function, "offset": offset, "noise": noise, "startup": startup,
    "power_down": power_down, "headroom": headroom,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m readout.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
