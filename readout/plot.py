"""Plot the typical channel's output for ring motion: python3 -m readout.plot DATA PNG."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure  # noqa: E402


def view_of(folder):
    """View of a run folder, read from the cells that signoff wrote for it."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    extracted = re.findall(r"^\* (\w+), extracted", text, re.MULTILINE)
    if not extracted:
        return "schematic"
    return f"extracted layout of {', '.join(extracted)}, other blocks schematic"


def function_figure(time, v_out, title):
    """Output of the function bench against the ideal 6.37 mV/fF of its drive."""
    drive = 10 * np.sin(2 * np.pi * 20e3 * (time - 25e-6)) * (time >= 25e-6)
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(1e6 * time, 1e3 * (v_out - 0.45), label="out - vcm (mV)")
    axis.plot(1e6 * time, 6.37 * drive, "--", linewidth=0.8, label="6.37 mV/fF x drive")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    return figure


def save(figure, note, png):
    """Write a figure with its run and view in small text at the bottom."""
    figure.text(0.01, 0.01, note, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m readout.plot function.txt out.png", file=sys.stderr)
        return 2
    try:
        time, (v_out,) = measure.read_wrdata(argv[0], 1)
        view = view_of(Path(argv[0]).parent)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure = function_figure(time, v_out, "Channel output, +-10 fF at 20 kHz, tt")
    save(figure, f"view: {view}    run: signoff sim signoff/gyro_readout.toml function --corner tt", argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
