"""Datasheet of the channel from its sign-off runs: python3 -m readout.datasheet [options]."""

import argparse
import csv
import math
import re
import shlex
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, plot, post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gyro_readout.limits.toml"
CONFIG = ROOT / "signoff" / "gyro_readout.toml"

EXTRACTED = "build/signoff/gyro_readout/spec"
SCHEMATIC = "build/schematic/spec"
MODEL = "build/signoff/gyro_readout/spec/model"
NOISE = "build/signoff/gyro_readout/spec/noise/tt_cpar_2p_temp_85"
BLOCK_RUNS = "build/signoff"
GDS = "build/gds"
BLOCKS = ("bias", "charge_amp", "post_amp", "demodulator", "lowpass")

CORNERS = ("tt", "ss_cold", "ff_hot")
HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

MODEL_NAMES = (
    "sens_mv_per_ff", "transistor_sens_mv_per_ff", "sens_error_pct", "sens_change_pct",
    "carrier_lag_deg", "lowpass_phase_deg", "tone_mv", "tone_phase_deg",
    "rate_sens_mv_per_ff", "quadrature_leak_pct", "noise_af_rthz", "snr_db", "offset_ff",
    "channel_noise_af_rthz", "channel_offset_ff",
)

# rows whose figure the model also gives
# The model's noise is taken at each corner's own temperature and its offset
# has no mismatch, so neither stands beside the noise and offset rows.
MODEL_ROWS = {
    "sensitivity": "sens_mv_per_ff",
    "parasitic_sensitivity_change": "sens_change_pct",
    "function_typical": "tone_mv",
    "function": "tone_mv",
}

RATE_FIGURES = (
    ("rate_sens_mv_per_ff", "Rate sensitivity", "mV/fF"),
    ("snr_db", "SNR in the 100 Hz rate band", "dB"),
    ("quadrature_leak_pct", "Quadrature leakage into rate", "%"),
)

MODEL_FIGURES = (
    ("sens_mv_per_ff", "Sensitivity, model", "mV/fF"),
    ("transistor_sens_mv_per_ff", "Sensitivity, transistors", "mV/fF"),
    ("sens_error_pct", "Model against transistors", "%"),
    ("sens_change_pct", "Sensitivity change, 0.5 to 2 pF", "%"),
    ("carrier_lag_deg", "Carrier lag at 2 MHz behind the commutation instant", "deg"),
    ("lowpass_phase_deg", "Low-pass phase at 20 kHz", "deg"),
    ("tone_mv", "20 kHz tone for ±10 fF", "mV"),
    ("tone_phase_deg", "20 kHz tone phase", "deg"),
    ("noise_af_rthz", "Input-referred noise at the corner's temperature, model", "aF/rtHz"),
    ("channel_noise_af_rthz", "Same, channel noise bench (.noise estimate)", "aF/rtHz"),
    ("offset_ff", "Input-referred offset without mismatch, model", "fF"),
    ("channel_offset_ff", "Same, channel offset bench", "fF"),
)

FIGURE_SIZE = (7, 3.2)
NOTE_STYLE = {"fontsize": 6.5, "color": "0.4"}


@dataclass
class Figure:
    where: str
    value: float
    unit: str

    @property
    def corner(self):
        return self.where.split(",")[0].split()[0]

    @property
    def conditions(self):
        return self.where.split(",")[0].split()[1:]


# inputs

def read_values(path):
    """Figures of a values.csv by row, in the order of the file."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    except csv.Error as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise measure.MeasureError(f"{path}: first line is not {','.join(HEADER)}")
    if len(lines) < 2:
        raise measure.MeasureError(f"{path}: no figures")

    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise measure.MeasureError(f"{path}, line {number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, value, unit, _ = fields
        if not row or not where.strip():
            raise measure.MeasureError(f"{path}, line {number}: no row or no corner")
        figure = Figure(where.strip(), measure.number(value, f"{path}, line {number}, value"), unit)
        if figure.corner not in CORNERS:
            raise measure.MeasureError(f"{path}, line {number}: unknown corner {figure.corner!r}")
        figures = rows.setdefault(row, [])
        if figures and figures[0].unit != unit:
            raise measure.MeasureError(f"{path}, line {number}: row {row} changes its unit to {unit!r}")
        figures.append(figure)
    return rows


def read_statuses(path):
    """Each row's status as signoff wrote it in table.md, by the row's about text.

    The datasheet takes met or missed from here rather than judging the
    figures against the limits itself.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    rows = [[field.strip() for field in line.strip().strip("|").split("|")] for line in lines if line.strip()]
    if len(rows) < 3 or rows[0] != TABLE_HEADER:
        raise measure.MeasureError(f"{path}: first line is not the table of {', '.join(TABLE_HEADER)}")
    statuses = {}
    for number, fields in enumerate(rows[2:], start=3):
        if len(fields) != len(TABLE_HEADER) or not fields[0] or not fields[-1]:
            raise measure.MeasureError(f"{path}, line {number}: not a row of {len(TABLE_HEADER)} fields")
        statuses[fields[0]] = fields[-1]
    return statuses


def read_model_log(path):
    """The model's figures from one corner's command.log."""
    return measure.read_figures(path, MODEL_NAMES)


def read_model(folder):
    if not Path(folder).is_dir():
        raise measure.MeasureError(f"{folder}: no model run (--without-model leaves the model column empty)")
    return {corner: read_model_log(Path(folder) / corner / "command.log") for corner in CORNERS}


def read_specs():
    """Locked rows and the project's own rows, each in the order of its file."""
    try:
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
        with open(CONFIG, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"configuration: {error}") from None
    return limits.get("spec", []), config.get("spec", []), limits.get("corner", [])


def read_block_specs(block, config_folder=ROOT / "signoff"):
    """Rows of a block's own configuration, those of its included limits first."""
    path = Path(config_folder) / f"{block}.toml"
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        rows = []
        if "include" in config:
            with open(ROOT / config["include"], "rb") as handle:
                rows += tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return rows + config.get("spec", [])


def channel_row(spec, channel_specs):
    """The channel row of a block row: the same figure at the same conditions, without mismatch."""
    for other in channel_specs:
        if (other["figure"] == spec["figure"] and other.get("at") == spec.get("at")
                and not other.get("samples") and not other.get("stretch")):
            return other["name"]
    return None


def gds_size(path):
    """Width and height in um of the top cell of a GDS."""
    import klayout.db

    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if layout.top_cell() is None:
        raise measure.MeasureError(f"{path}: no top cell")
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def run_name(folder):
    text = Path(folder).as_posix()
    match = re.search(r"build/signoff/gyro_readout\.sim\.(\w+)/spec/\w+/([a-z]+_?[a-z]*)", text)
    if match:
        corner = next((corner for corner in CORNERS if match[2].startswith(corner)), None)
        return f"signoff sim signoff/gyro_readout.toml {match[1]}" + (f" --corner {corner}" if corner else "")
    if "build/signoff/gyro_readout/" in text:
        return "make signoff"
    match = re.search(r"build/signoff/(\w+)/", text)
    if match:
        return f"signoff run signoff/{match[1]}.toml"
    if "build/schematic/" in text:
        return "make schematic"
    return None


def describe(folder, code=False):
    """Run of a folder as the command that makes it and the folder."""
    name = run_name(folder)
    if name and code:
        return f"`{name}`, {folder}"
    return f"{name}, {folder}" if name else str(folder)


def run_date(path):
    return time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(Path(path).stat().st_mtime))


# figures of a row

def extremes(figures):
    """Least figure, the figures at tt and greatest figure of a row."""
    if not figures:
        raise measure.MeasureError("a row without figures")
    least = min(figures, key=lambda figure: figure.value)
    greatest = max(figures, key=lambda figure: figure.value)
    typical = [figure for figure in figures if figure.corner == "tt"]
    return least, typical, greatest


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def where_label(figure, figures):
    """Corner of a figure with the conditions that vary within its row."""
    varying = [condition for index, condition in enumerate(figure.conditions)
               if len({tuple(other.conditions)[index:index + 1] for other in figures}) > 1]
    return " ".join([figure.corner, *varying])


def summary(figures):
    """Least / typical / greatest of a row, each extreme with its corner."""
    if not figures:
        return "not run"
    if len(figures) == 1:
        return f"{number(figures[0].value)} ({where_label(figures[0], figures)})"
    least, typical, greatest = extremes(figures)
    if not typical:
        middle = "none at tt"
    elif len(typical) == 1:
        middle = number(typical[0].value)
    else:
        values = [figure.value for figure in typical]
        middle = f"{number(min(values))} to {number(max(values))}"
    return (f"{number(least.value)} ({where_label(least, figures)}) / {middle} / "
            f"{number(greatest.value)} ({where_label(greatest, figures)})")


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
    if low is not None and high is not None:
        text = f"within ±{high:g}" if low == -high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return f"{text} {unit}".strip()


def model_figures(model, row, corners=CORNERS):
    name = MODEL_ROWS.get(row)
    if model is None or name is None:
        return []
    return [Figure(corner, model[corner][name], "") for corner in CORNERS if corner in corners]


# curves

def _note(figure, view, folder):
    figure.text(0.01, 0.01, f"view: {view}\nrun: {describe(folder)}", **NOTE_STYLE)


def transfer_curve(folder):
    time_s, (v_out, delta) = measure.read_wrdata(Path(folder) / "transfer.txt", 2)
    levels, means = measure.level_means(time_s, delta, v_out, post.AVERAGE_S)
    slope, nonlinearity = measure.transfer_fit(levels, means, post.FULL_SCALE_FF)

    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=100)
    axis.plot(1e6 * time_s, 1e3 * (v_out - post.VCM), linewidth=0.8, label="out - vcm")
    levels_all = np.round(delta, 6)
    for level, mean in zip(levels, means):
        stop = time_s[np.nonzero(levels_all == level)[0][-1]]
        window = 1e6 * np.array([stop - post.AVERAGE_S, stop])
        axis.plot(window, [1e3 * (mean - post.VCM)] * 2, color="C3", linewidth=3)
        step = f"{level:+g}" if level else "0"
        axis.annotate(f"{step} fF: {1e3 * (mean - post.VCM):+.2f} mV", (window[0], 1e3 * (mean - post.VCM)),
                      textcoords="offset points", xytext=(-70, 6), fontsize=7)
    axis.margins(y=0.15)
    axis.plot([], [], color="C3", linewidth=3, label="mean of the last 5 us of a level")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title(f"Transfer staircase at tt, 2 pF: {1e3 * slope:.4g} mV/fF, "
                   f"nonlinearity {nonlinearity:.2g}% FS", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", fontsize=7)
    _note(figure, plot.view_of(folder), folder)
    return figure


def loop_curves(loop_folder):
    """Loop gain of the charge amplifier at every corner and both parasitics."""
    figure, (magnitude_axis, phase_axis) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=100)
    views = set()
    for color, corner in zip(("C0", "C3", "C2"), CORNERS):
        for style, cpar in (("-", "0.5p"), ("--", "2p")):
            folder = Path(loop_folder) / f"{corner}_cpar_{cpar}"
            freq, (v_out, v_fb, v_diff, i_inj) = measure.read_wrdata(folder / "loop.txt", 4)
            gain = measure.loop_gain(v_out, v_fb, i_inj)
            margin, _ = measure.phase_margin(freq, gain)
            views.add(plot.view_of(folder))
            label = f"{corner} {cpar}F, {margin:.1f} deg"
            magnitude_axis.semilogx(freq, 20 * np.log10(np.abs(gain)), style, color=color, linewidth=0.9, label=label)
            phase_axis.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), style, color=color, linewidth=0.9)
    if len(views) != 1:
        raise measure.MeasureError(f"{loop_folder}: loop runs of more than one view")
    magnitude_axis.axhline(0, color="0.5", linewidth=0.6)
    phase_axis.axhline(-180, color="0.5", linewidth=0.6)
    magnitude_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    for axis in (magnitude_axis, phase_axis):
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", alpha=0.25)
    magnitude_axis.legend(fontsize=6, title="phase margin", title_fontsize=6)
    figure.suptitle("Charge-amplifier loop gain, real load", fontsize=10)
    _note(figure, views.pop(), loop_folder)
    return figure


def noise_curve(folder):
    folder = Path(folder)
    freq, (density,) = measure.read_wrdata(folder / "noise_wide.txt", 1)
    names, values = measure.read_raw(folder / "noise_chopped.raw")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise measure.MeasureError(f"{folder / 'noise_chopped.raw'}: no frequency or onoise_spectrum")
    harmonics, harmonic_density = values[:, 0], values[:, names.index("onoise_spectrum")]
    carrier = harmonics[0]

    figure, axis = plt.subplots(figsize=FIGURE_SIZE, dpi=100)
    axis.loglog(freq, 1e9 * np.abs(density), linewidth=0.9, label=".noise at pa_out")
    axis.loglog(harmonics, 1e9 * np.abs(harmonic_density), "o", markersize=2.5, color="C3",
                label="(pa_out − pa_inv)/2 at the odd harmonics")
    for k in (1, 3, 5, 7):
        axis.axvline(k * carrier, color="C3", linewidth=0.5, alpha=0.5)
        axis.annotate(f"{k}fc", (k * carrier, 1), xycoords=("data", "axes fraction"), xytext=(2, -10),
                      textcoords="offset points", fontsize=7, color="C3")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/rtHz")
    axis.set_title("Output noise density of the post-amplifier, tt, 85 C, 2 pF (.noise)", fontsize=10)
    axis.grid(True, which="both", alpha=0.25)
    axis.legend(loc="lower left", fontsize=7)
    _note(figure, plot.view_of(folder), folder)
    return figure


def tone_curve(folder):
    time_s, (v_out,) = measure.read_wrdata(Path(folder) / "function.txt", 1)
    tone = measure.tone_amplitude(time_s, v_out, 20e3, 25e-6, 2)
    figure = plot.function_figure(time_s, v_out, f"Output for ±10 fF at 20 kHz, tt: tone {1e3 * tone:.1f} mV")
    _note(figure, plot.view_of(folder), folder)
    return figure


def _save(figure, png):
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(png)
    plt.close(figure)


# document

DIAGRAM = """\
     outside the IP                  ┌─────────────────────────── gyro_readout ────────────────────────────┐
                                     │                                                                     │
 carrier+ ─50Ω─┤├ C+ ─┐              │  CI 0.5 pF, R 2 MΩ        gain −10                                  │
                      ├───── sense ──┼─[charge_amp]─ ca_out ─[post_amp]─┬─ pa_out ─┐                       │
 carrier− ─50Ω─┤├ C− ─┘              │                                  └─ pa_inv ─┴─[demodulator]─ dm_out │
                      │              │                                                   │            │    │
              Cpar 0.5 to 2 pF       │                                                   │      [lowpass]  │
                                     │                                                   │       100 kHz   │
 vcm 0.45 V ─50Ω──────────── vcm ────┼─ every non-inverting input                        │            │    │
 clk 2 MHz ──50Ω──────────── clk ────┼───────────────────────────────────────────────────┘            │    │
 en ─────────50Ω──────────── en ─────┼─ every block                                                   │    │
                                     │  [bias] ── pbias to every OTA                                  │    │
                                     └────────────────────────────────────────────────────────────────┼────┘
                                                                                              out ────┴── 2 pF load"""

PORTS = """\
| Port | Direction | Level | Driven by |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | the chip supply |
| vss | supply | 0 V | the chip ground |
| sense | input | virtual ground at vcm | the common electrode of the sense pair, behind 0.5 to 2 pF of pad |
| vcm | input | 0.45 V | a reference, 50 ohm in the testbench |
| clk | input | 0 to vdd, 2 MHz, 50% duty | the drive loop, high while carrier+ is above vcm |
| en | input | 0 to vdd, high runs the channel | the chip's control logic |
| out | output | vcm + 6.37 mV/fF × ΔC nominal, near vss while en is low | the channel, into 2 pF |"""


def modes_table(folder):
    """Supply current in each mode and the wake-up, from the power-down run at every corner."""
    runs = {corner: post.power_down_figures(Path(folder) / corner) for corner in CORNERS}
    rows = (("Run (en high)", "idd_on_ma", "mA"), ("Power-down (en low)", "idd_off_ua", "uA"),
            ("Wake-up from en rising", "wake_up_us", "us"))
    lines = ["| Mode | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for text, name, unit in rows:
        lines.append(f"| {text} | {unit} | " + " | ".join(number(runs[corner][name]) for corner in CORNERS) + " |")
    return "\n".join(lines)


def conditions_table(corners):
    lines = [
        "| Condition | Value |",
        "|---|---|",
        "| Supply (vdd) | 1.08 to 1.32 V |",
        "| Temperature | −40 to 85 C |",
        "| Carriers | two anti-phase 2 MHz sines of 0.5 V peak about vcm, each through 50 ohm into 0.5 pF of drive pad |",
        "| Common-mode reference (vcm) | 0.45 V through 50 ohm |",
        "| Demodulation clock (clk) | 0 to vdd square, 2 MHz, 50% duty, 1 ns edges, through 50 ohm |",
        "| Sense pair | 0.1 pF each, ±5 fF in opposite directions (±10 fF of ΔC) |",
        "| Pad parasitic on sense | 0.5 to 2 pF |",
        "| Output load | 2 pF |",
    ]
    rows = ["| Corner | Process | vdd | Temperature | Passives |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        rows.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |")
    return "\n".join(lines), "\n".join(rows)


def results_table(specs, extracted, schematic, model, limit_name="Specification's limit", with_model=True,
                  statuses=None):
    """statuses, by view name, holds each run's table.md status, which an empty cell gives when the run
    was made but printed no figure (a stopped simulation is "not measured")."""
    heading = ["Row", limit_name, "Schematic", "Extracted layout"] + (["Model"] if with_model else [])
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    statuses = statuses or {}
    for spec in specs:
        name = spec["name"]
        about = spec.get("about", name)
        status = [statuses.get(view, {}).get(about, "") for view in ("schematic", "extracted")]
        if spec.get("stretch") and "stretch" not in about:
            about += " (stretch)"
        about = about.replace(" (project row)", "")
        cells = ["not measured" if not view.get(name) and text.startswith("not measured") else summary(view.get(name, []))
                 for view, text in zip((schematic, extracted), status)]
        if with_model and model is None and name in MODEL_ROWS:
            cells.append("not run")
        elif with_model:
            figures = model_figures(model, name, spec.get("corners", CORNERS))
            cells.append(summary(figures) if figures else "")
        limit = limit_text(spec)
        lines.append(f"| {about} | {limit} | {' | '.join(cells)} |")
    return "\n".join(lines)


def misses(specs, views):
    """Rows that signoff did not find met in a view, and rows that a view has no figure for.

    views holds (name, figures by row, statuses by about text) for each run.
    """
    missed, absent = [], []
    for spec in specs:
        about = spec.get("about", spec["name"])
        empty = [name for name, rows, _ in views if not rows.get(spec["name"])]
        if empty:
            absent.append(f"{about} ({' and '.join(empty)})")
        for name, rows, statuses in views:
            figures = rows.get(spec["name"], [])
            if not figures:
                continue
            status = statuses.get(about)
            if status is None:
                raise measure.MeasureError(f"the {name} run's table.md has no row {about!r}")
            if not status.startswith("met"):
                missed.append(f"{about} in the {name} run ({summary(figures)} against {limit_text(spec)})")
    return missed, absent


def corner_table(model, figures):
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for name, text, unit in figures:
        lines.append(f"| {text} | {unit} | " + " | ".join(number(model[corner][name]) for corner in CORNERS) + " |")
    return "\n".join(lines)


def layout_section(arguments, channel_specs, schematic):
    """Size and area of each drawn block and its own rows, schematic in the channel against the block
    alone on its extraction."""
    sizes = ["| Block | Width | Height | Area |", "|---|---|---|---|"]
    rows = ["| Block | Row | Limit | Schematic, in the channel | Extracted, block alone | Status |",
            "|---|---|---|---|---|---|"]
    total = 0.0
    for block in arguments.blocks:
        width, height = gds_size(Path(arguments.gds) / f"{block}.gds")
        total += width * height
        sizes.append(f"| {block} | {width:.1f} um | {height:.1f} um | {width * height:.0f} um² |")
        spec_folder = Path(arguments.block_runs) / block / "spec"
        values = read_values(spec_folder / "values.csv")
        statuses = read_statuses(spec_folder / "table.md")
        for spec in read_block_specs(block, arguments.configs):
            about = spec.get("about", spec["name"])
            if about not in statuses:
                raise measure.MeasureError(f"{spec_folder / 'table.md'}: no row {about!r}")
            channel = channel_row(spec, channel_specs)
            in_channel = summary(schematic.get(channel, [])) if channel else "no channel row"
            rows.append(f"| {block} | {about.replace(' (project row)', '')} | {limit_text(spec)} | {in_channel} | "
                        f"{summary(values.get(spec['name'], []))} | {statuses[about]} |")
    sizes.append(f"| all five blocks | | | {total:.0f} um² |")
    pictures = "\n\n".join(f"![Drawn {block}]({block}_layout.png)" for block in arguments.blocks)
    return f"""## Layout

Every block is drawn by its own klayout.db script under layout/ and runs from its extraction, with its \
fingers merged, in every channel figure above. The sizes are the bounding boxes of the GDS in \
{describe(arguments.gds)}. The top level is not drawn, so the total is the sum of the blocks.

{chr(10).join(sizes)}

Each block also has a configuration of its own, in which DRC, LVS and its rows are judged on the block alone, \
extracted, with the rest of the channel as schematics. The schematic column is the same figure in the channel's \
schematic run, where the channel has that row. The block runs are {describe(Path(arguments.block_runs) / 'BLOCK')}.

{chr(10).join(rows)}

{pictures}
"""


def document(arguments, command, specs, project_specs, corners, extracted, schematic, model, statuses, modes,
             layout):
    conditions, corner_rows = conditions_table(corners)
    values_name = "values.csv"
    extracted_csv = Path(arguments.extracted) / values_name
    schematic_csv = Path(arguments.schematic) / values_name
    model_source = ("not run, so the model column is empty" if model is None
                    else describe(Path(arguments.model) / "CORNER" / "command.log", True))
    views = (("schematic", schematic, statuses["schematic"]), ("extracted", extracted, statuses["extracted"]))
    missed, absent = misses([spec for spec in specs if not spec.get("stretch")], views)
    stretch_missed, stretch_absent = misses([spec for spec in specs if spec.get("stretch")], views)
    absent += stretch_absent

    parts = [f"""# gyro_readout datasheet

Generated by `{command}`, do not edit. Extracted run: {describe(extracted_csv, True)} ({run_date(extracted_csv)}). \
Schematic run: {describe(schematic_csv, True)} ({run_date(schematic_csv)}). Model: {model_source}. \
Noise curve: {describe(arguments.noise, True)}.

gyro_readout is a synchronous-detection capacitance readout channel for the sense electrodes of a MEMS \
vibrating-ring gyroscope, hard IP on IHP SG13G2 with sg13_lv devices. Two anti-phase 2 MHz carriers drive the \
sense pair, and its common electrode is the virtual ground of a charge amplifier, so the pad parasitic carries no \
signal charge. The charge amplifier turns a capacitance difference ΔC into a 2 MHz voltage of ΔC·0.5 V/0.5 pF, the \
post-amplifier gains it by 10 and makes an inverted copy, and a transmission-gate commutator picks one or the \
other with the demodulation clock. A 100 kHz Sallen-Key low-pass leaves the baseband. The offset and 1/f noise of \
the charge amplifier and of the post-amplifier's gain stage enter after the sensor's modulation, so the commutator \
moves them to the carrier and the low-pass removes them. Those of the inverting copy reach the baseband at half \
weight, and those of the low-pass directly, since neither is chopped. The output moves 6.37 mV per fF of ΔC about vcm in the ideal case (1 mV/fF × 10 × 2/π).

```
{DIAGRAM}
```

The sensor, the carrier, clock and vcm sources with their 50 ohm and the output load are testbench parts, not \
parts of the IP. There is no trim. The top level is not drawn yet: its wire loads are estimates, among them \
0.05 fF from clk to sense, which the commutator rectifies into about 0.09 fF of offset. The offset figures \
below leave out whatever a drawn top level adds beyond that estimate.

## Ports

{PORTS}

## Modes

en high runs the channel. With en low the bias core is held off with its start-up injector opened, every \
filtered mirror gate is pulled to vdd at its capacitor, both commutator gates are open with the clock chain \
stopped, and the low-pass input and output are held near vss, so no capacitor keeps a charge. The carriers and \
clk may keep running. After en rises, the output is back within 0.64 mV (0.1 fF at the nominal sensitivity) of \
its level within the wake-up time, which the low-pass settling from vss sets. The figures are from one run at \
each corner ({describe(Path(arguments.extracted) / "power_down", True)}) that holds +10 fF, takes en low for \
20 us with the clock running and then high again. Currents are means over whole carrier periods of that \
transient, and the wake-up is taken on the output averaged over each carrier period.

{modes}

## Operating conditions

{conditions}

Every figure below is taken at these corners. The loop and transfer rows add the parasitic (cpar) or the \
temperature where they name one.

{corner_rows}

## Results

Each view gives the least figure over the corners, the figure at tt and the greatest, with the corner of each \
extreme. Where a row has more than one figure at tt (two parasitics, or the two ends of mean ± 3 sigma of a \
30-sample mismatch run), the middle entry is their range. The schematic column is the run {describe(arguments.schematic, True)} \
(every block as its schematic). The extracted layout column is the run {describe(arguments.extracted, True)}, in which every \
block is its extracted layout with merged fingers. The model \
column is the Python model at the same corners, where it gives the row's figure. Noise is an estimate from \
.noise, because ngspice has no periodic noise analysis: the half difference of the post-amplifier's two outputs \
folded from the carrier's odd harmonics, their half sum at 20 kHz (the inverting copy's own noise, which the \
commutator passes unchopped), and the commutator and low-pass noise at baseband, referred to ΔC. \
Whether a row is met is the status that signoff gives it in each run's table.md.

{results_table(specs, extracted, schematic, model, statuses=statuses)}
"""]

    # met or not is signoff's word, the status column of each run's table.md
    if missed:
        parts.append("These binding rows are not met: " + "; ".join(missed) + ".\n")
    else:
        parts.append("Every binding row that has a figure is met in both transistor views.\n")
    if absent:
        parts.append("These rows have no figure in the runs named: " + "; ".join(absent) + ".\n")
    if stretch_missed:
        parts.append("Of the stretch rows, which gate nothing, these are not met: " + "; ".join(stretch_missed) + ".\n")

    parts.append(f"""The project adds rows of its own: the loop figures at mean less 3 sigma of 30 mismatch \
samples, the bias state at the end of its start-up runs, the commutator's break-before-make gap, the saturation \
margin of every OTA device in the signal path, and the power-down current, wake-up and return.

{results_table(project_specs, extracted, schematic, None, "Project's limit", with_model=False,
              statuses=statuses)}

## Rate figures from the model
""")
    if model is None:
        parts.append("The model bench has not run for this datasheet, so there are no rate figures and no "
                     "model column above.\n")
    else:
        parts.append(f"""The model (view: model, run: {describe(arguments.model, True)}) drives the channel with a \
20 kHz ring motion carrying Coriolis amplitude modulation, with gain, bandwidth, noise, offset and phases taken \
from the block benches at the same corner, and reports the SNR in a 100 Hz rate band. The Coriolis part is \
in phase with the drive velocity and the quadrature part (5 fF) with the drive displacement. The rate output is \
the channel's output times twice the drive's reference, and the SNR is that of a full-scale rate tone (10 fF at \
10 Hz) against the noise in the band, from a 2 s record with a fixed seed. The model's noise is its own \
estimate at the corner's temperature, folded and summed from block benches (the charge amplifier referred to \
sense at the carrier's odd harmonics, the post-amplifier and the inverting copy at their outputs, the commutator \
and low-pass at 20 kHz), and its offset is summed from the inverting copy's and the follower's offsets, the \
commutator's charge injection and the rectified clock coupling. Both stand beside the channel benches' figures \
below. The quadrature leakage is the quadrature that \
reads as rate, as a share of its amplitude.

{corner_table(model, RATE_FIGURES)}

The model's other figures, beside the transistor sensitivity that it is held to:

{corner_table(model, MODEL_FIGURES)}
""")

    parts.append("![Rate spectrum from the model](model_rate_spectrum.png)\n")
    if not (Path(arguments.out) / "model_rate_spectrum.png").exists():
        parts.append("The model's rate spectrum (model_rate_spectrum.png) is not made yet.\n")

    parts.append(f"""## Curves

Each plot names its run and view in its lower corner.

![Transfer staircase at tt](transfer_tt.png)

The transfer staircase steps ΔC through −10, −5, 0, 5 and 10 fF after 25 us of settling, and each level is \
averaged over its last 5 us. The sensitivity is the least-squares slope through those means.

![Charge-amplifier loop gain](charge_amp_loop.png)

The loop gain is measured by double injection between the charge amplifier's out and fb ports, with every \
real load in place. Solid lines are 0.5 pF of parasitic (the worst case for phase margin), dashed lines 2 pF.

![Output noise density](noise_density.png)

The noise density is taken at the post-amplifier output at tt, 85 C, with 2 pF. The commutator folds the \
in-phase noise at each odd harmonic k of the carrier to baseband with a weight of 8/(π²k²) in power.

![Output tone at tt](tone_tt.png)

The function testbench drives ±10 fF at 20 kHz after 25 us. The dashed line is the ideal 6.37 mV/fF without \
the channel's phase lag, most of which is the low-pass at 20 kHz.

{layout}""")
    return "\n".join(part.strip("\n") + "\n" for part in parts)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m readout.datasheet")
    parser.add_argument("--extracted", default=EXTRACTED, help="spec folder of the extracted run")
    parser.add_argument("--schematic", default=SCHEMATIC, help="spec folder of the schematic run")
    parser.add_argument("--model", default=MODEL, help="folder of the model bench's corner logs")
    parser.add_argument("--without-model", action="store_true", help="leave the model column empty")
    parser.add_argument("--noise", default=NOISE, help="run folder of the noise bench at tt")
    parser.add_argument("--out", default="doc", help="folder for datasheet.md and its curves")
    parser.add_argument("--block-runs", default=BLOCK_RUNS, help="folder of each block configuration's run")
    parser.add_argument("--gds", default=GDS, help="folder of the blocks' GDS")
    parser.add_argument("--configs", default=str(ROOT / "signoff"), help="folder of the block configurations")
    parser.add_argument("--blocks", nargs="+", default=list(BLOCKS), help="drawn blocks")
    arguments = parser.parse_args(argv)
    command = " ".join(["python3 -m readout.datasheet", *map(shlex.quote, argv)])

    try:
        specs, project_specs, corners = read_specs()
        extracted = read_values(Path(arguments.extracted) / "values.csv")
        schematic = read_values(Path(arguments.schematic) / "values.csv")
        statuses = {"extracted": read_statuses(Path(arguments.extracted) / "table.md"),
                    "schematic": read_statuses(Path(arguments.schematic) / "table.md")}
        model = None if arguments.without_model else read_model(arguments.model)
        known = {spec["name"] for spec in specs + project_specs}
        for path, rows in ((arguments.extracted, extracted), (arguments.schematic, schematic)):
            unknown = sorted(set(rows) - known)
            if unknown:
                raise measure.MeasureError(f"{path}/values.csv: rows {', '.join(unknown)} are in no configuration")

        spec_folder = Path(arguments.extracted)
        curves = {
            "transfer_tt.png": transfer_curve(spec_folder / "transfer" / "tt_cpar_2p"),
            "charge_amp_loop.png": loop_curves(spec_folder / "charge_amp_loop"),
            "noise_density.png": noise_curve(arguments.noise),
            "tone_tt.png": tone_curve(spec_folder / "function" / "tt"),
        }
        modes = modes_table(spec_folder / "power_down")
        layout = layout_section(arguments, specs + project_specs, schematic)
        text = document(arguments, command, specs, project_specs, corners, extracted, schematic, model, statuses,
                        modes, layout)
    except measure.MeasureError as error:
        plt.close("all")
        print(f"error: {error}", file=sys.stderr)
        return 1

    # nothing is written until every input has been read
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, figure in curves.items():
        _save(figure, out / name)
    (out / "datasheet.md").write_text(text)
    print(f"wrote {out / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
