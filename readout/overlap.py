"""Commutator gate-drive timing at both clock edges: python3 -m readout.overlap.

A gate counts as conducting from the instant one of its drives crosses
mid-supply toward on until both have crossed back. Over the commutator's
0.30 to 0.60 V that is earlier and later than the devices really conduct, so
the gap is a lower bound. A negative gap is an overlap, in which in and
in_inv are shorted.
"""

import os
import sys

import numpy as np

from . import measure

DRIVES = ("gate_n_in", "gate_p_in", "gate_n_inv", "gate_p_inv")

# drives that make (+1) or break (-1) the in gate, and the direction in which
# each crosses mid-supply when its gate turns on
TURNS_ON = {"gate_n_in": +1, "gate_p_in": -1, "gate_n_inv": +1, "gate_p_inv": -1}
GATE = {"gate_n_in": "in", "gate_p_in": "in", "gate_n_inv": "in_inv", "gate_p_inv": "in_inv"}


def crossings(time, value, level):
    """Times and directions (+1 up, -1 down) at which value crosses level."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def edge_timing(time, clk, drives, skip):
    """Gap and mean drive delay after every clock edge later than skip.

    drives maps each name in DRIVES to its waveform. Returns a list of
    (direction of the clock edge, gap in s, mean delay in s).
    """
    time = np.asarray(time, dtype=float)
    clk = np.asarray(clk, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    level = 0.5 * (np.max(clk) + np.min(clk))
    if np.ptp(clk) <= 0:
        raise measure.MeasureError("clock does not switch")
    edges, directions = crossings(time, clk, level)
    if edges.size < 2:
        raise measure.MeasureError("fewer than two clock edges")
    half = np.min(np.diff(edges))
    found = {name: crossings(time, np.asarray(drives[name], dtype=float), level) for name in DRIVES}

    timing = []
    for edge, direction in zip(edges, directions):
        if edge <= skip:
            continue
        if edge + half > time[-1]:
            break
        # a rising clock closes in_inv and opens in
        opening = "in" if direction > 0 else "in_inv"
        on, off, instants = [], [], []
        for name in DRIVES:
            times, senses = found[name]
            makes = GATE[name] == opening
            sense = TURNS_ON[name] if makes else -TURNS_ON[name]
            window = (times > edge) & (times < edge + half)
            if np.count_nonzero(window) != 1 or senses[window][0] != sense:
                raise measure.MeasureError(
                    f"{name} does not switch exactly once after the clock edge at {edge:.4g} s")
            instant = times[window][0]
            instants.append(instant)
            (on if makes else off).append(instant)
        timing.append((int(direction), min(on) - max(off), float(np.mean(instants)) - edge))
    if not any(d > 0 for d, _, _ in timing) or not any(d < 0 for d, _, _ in timing):
        raise measure.MeasureError("no rising or no falling clock edge after the first period")
    return timing


def whole_period_mean(time, value, clk):
    """Mean of value over the whole clock periods after the first."""
    level = 0.5 * (np.max(clk) + np.min(clk))
    edges, directions = crossings(time, clk, level)
    rising = edges[directions > 0]
    if rising.size < 3:
        raise measure.MeasureError("fewer than two whole clock periods")
    return measure.window_mean(time, value, rising[1], rising[-1])


def figures(time, clk, drives, current):
    """Printed figures: gaps and delays in ns, the supply current in uA."""
    level = 0.5 * (np.max(clk) + np.min(clk))
    edges, _ = crossings(time, clk, level)
    period = 2 * np.min(np.diff(edges)) if edges.size > 1 else 0.0
    timing = edge_timing(time, clk, drives, skip=period)
    rise = [t for t in timing if t[0] > 0]
    fall = [t for t in timing if t[0] < 0]
    gap_rise = min(gap for _, gap, _ in rise)
    gap_fall = min(gap for _, gap, _ in fall)
    delay_rise = np.mean([delay for _, _, delay in rise])
    delay_fall = np.mean([delay for _, _, delay in fall])
    return {
        "gap_rise_ns": 1e9 * gap_rise,
        "gap_fall_ns": 1e9 * gap_fall,
        "gap_worst_ns": 1e9 * min(gap_rise, gap_fall),
        "delay_rise_ns": 1e9 * delay_rise,
        "delay_fall_ns": 1e9 * delay_fall,
        "delay_skew_ns": 1e9 * (delay_rise - delay_fall),
        "supply_ua": -1e6 * whole_period_mean(time, current, clk),
    }


def main(argv):
    if argv:
        print("usage: python3 -m readout.overlap", file=sys.stderr)
        return 2
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "overlap.txt")
    try:
        time, (clk, *gates, current) = measure.read_wrdata(path, 2 + len(DRIVES))
        result = figures(time, clk, dict(zip(DRIVES, gates)), current)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
