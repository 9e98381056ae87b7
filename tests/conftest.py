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
