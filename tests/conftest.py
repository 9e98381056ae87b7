import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in a scratch folder with the kit's set-up."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(case):
        text = (ROOT / "tests" / "cases" / case).read_text().replace("ROOT/", f"{ROOT}/")
        deck = tmp_path / case
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                                capture_output=True, text=True, timeout=300)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run


def write_raw(path, frequency, sources):
    """An ngspice ASCII raw file of a noise run: each device's total density,
    one part of it, and the run's total."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    vectors = [("frequency", frequency)]
    total = np.zeros_like(frequency)
    for name, density in sources.items():
        density = np.broadcast_to(np.asarray(density, dtype=float), frequency.shape)
        vectors += [(name, density), (name + "_thermal", density / 2)]
        total = total + density ** 2
    vectors += [("onoise_spectrum", np.sqrt(total))]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {frequency.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(frequency.size):
        lines.append(f" {point}\t{vectors[0][1][point]:.15e}")
        lines += [f"\t{vector[point]:.15e}" for _, vector in vectors[1:]]
    path.write_text("\n".join(lines) + "\n")


# a power-down run with a known answer
PERIOD = 0.5e-6
LOW, HIGH, STOP = 40e-6, 60e-6, 120e-6
TAU, STEP_V = 3e-6, -0.5


def power_down_run(low=LOW, high=HIGH, before=0.5, final=0.5003, drift=0.0, tau=TAU):
    """A power-down run with a known answer: out at `before`, 0 V while off,
    then an exponential wake-up onto `final`, with the commutator's ripple
    on top; 2.9 mA on, a spike after en falls, then 0.1 uA off."""
    time = np.arange(0, STOP, 2e-9)
    enable = 1.2 * np.interp(time, [0, low, low + 1e-9, high, high + 1e-9, STOP], [1, 1, 0, 0, 1, 1])
    if high < low:
        enable = 1.2 * np.interp(time, [0, high, high + 1e-9, low, low + 1e-9, STOP], [0, 0, 1, 1, 0, 0])
    off = (time >= min(low, high)) & (time < max(low, high))
    woken = time >= max(low, high)
    out = np.where(time < min(low, high), before, 0.0)
    out = np.where(woken, final + STEP_V * np.exp(-(time - max(low, high)) / tau)
                   + drift * (time - max(low, high)), out)
    out = out + np.where(off, 0.0, 1e-3 * np.sin(4 * np.pi * time / PERIOD))
    idd = np.where(off, 0.1e-6 + 50e-6 * np.exp(-(time - min(low, high)) / 0.5e-6), 2.9e-3)
    drives = [np.where(off, level, 0.6) for level in (0.0, 1.2, 0.01, 1.19)]
    return [time, np.full_like(time, 1 / PERIOD), out, idd, enable, np.full_like(time, 1.2),
            np.where(off, 1.19, 0.0), *drives, np.where(off, 0.15, 0.45)]


def write_power_down(path, columns):
    scale = columns[0]
    np.savetxt(path, np.column_stack([c for vector in columns[1:] for c in (scale, vector)]))
