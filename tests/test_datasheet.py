import shutil
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from conftest import power_down_run, write_power_down, write_raw
from readout import datasheet, plot
from readout.datasheet import Figure

CASES = Path(__file__).resolve().parent / "cases" / "model"
EXTRACTED_CELLS = "* The cells of bench x\n* charge_amp, extracted by the project\n.subckt charge_amp\n.ends\n"


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


TABLE_TOP = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
             "|---|---|---|---|---|---|---|---|\n")


def write_table(path, rows):
    """A table.md as signoff writes it, from (about, status) pairs."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(TABLE_TOP + "".join(f"| {about} | x | 1 | u | tt | 1 | 1 | {status} |\n"
                                        for about, status in rows))


def write_wrdata(path, scale, *vectors):
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = []
    for vector in vectors:
        columns.append(scale)
        if np.iscomplexobj(vector):
            columns += [vector.real, vector.imag]
        else:
            columns.append(vector)
    np.savetxt(path, np.column_stack(columns))
    (path.parent / "cells.spice").write_text(EXTRACTED_CELLS)


# least, typical and greatest

@pytest.mark.parametrize("values", [(5.7, 6.3, 6.8), (6.8, 6.3, 5.7)], ids=["rising", "falling"])
@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
def test_extremes_pick_the_right_corners(values, reverse):
    figures = [Figure(f"{corner} cpar=2p", value, "mV/fF") for corner, value in zip(("ss_cold", "tt", "ff_hot"), values)]
    if reverse:
        figures.reverse()
    least, typical, greatest = datasheet.extremes(figures)
    low_corner, high_corner = ("ss_cold", "ff_hot") if values[0] < values[2] else ("ff_hot", "ss_cold")
    assert (least.value, least.corner) == (5.7, low_corner)
    assert (greatest.value, greatest.corner) == (6.8, high_corner)
    assert [figure.value for figure in typical] == [6.3]
    assert datasheet.summary(figures) == f"5.700 ({low_corner}) / 6.300 / 6.800 ({high_corner})"


def test_summary_names_the_condition_that_varies():
    figures = [Figure("tt cpar=0.5p", 69.6, "deg"), Figure("tt cpar=2p", 76.5, "deg"),
               Figure("ff_hot cpar=0.5p", 67.9, "deg"), Figure("ss_cold cpar=2p", 77.6, "deg")]
    assert datasheet.summary(figures) == "67.90 (ff_hot cpar=0.5p) / 69.60 to 76.50 / 77.60 (ss_cold cpar=2p)"


def test_limits_are_worded_from_the_row():
    assert datasheet.limit_text({"min": 5.096, "max": 7.644, "unit": "mV/fF"}) == "5.096 to 7.644 mV/fF"
    assert datasheet.limit_text({"min": -2.0, "max": 2.0, "unit": "fF"}) == "within ±2 fF"
    assert datasheet.limit_text({"min": 55.0, "unit": "deg"}) == "at least 55 deg"


# values.csv

def test_values_keep_rows_in_file_order(tmp_path):
    write_values(tmp_path / "values.csv", ["sensitivity,tt cpar=2p,6.27,mV/fF,schematic",
                                           'offset,"ss_cold, 3sigma of 30 samples",-0.57,fF,schematic'])
    rows = datasheet.read_values(tmp_path / "values.csv")
    assert list(rows) == ["sensitivity", "offset"]
    assert rows["offset"][0].corner == "ss_cold"


@pytest.mark.parametrize("line", [
    "sensitivity,tt cpar=2p,six,mV/fF,schematic",
    "sensitivity,tt cpar=2p,6.27,mV/fF",
    "sensitivity,tt cpar=2p,nan,mV/fF,schematic",
    "sensitivity,fast_hot cpar=2p,6.27,mV/fF,schematic",
], ids=["not_a_number", "short_line", "nan", "unknown_corner"])
def test_garbled_values_line_fails(tmp_path, line):
    write_values(tmp_path / "values.csv", ["sensitivity,ss_cold cpar=2p,5.7,mV/fF,schematic", line])
    with pytest.raises(datasheet.measure.MeasureError, match="line 3"):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_values_file_ends_the_run(tmp_path, capsys):
    assert datasheet.main(["--extracted", str(tmp_path / "none"), "--out", str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert "none/values.csv" in error and "error:" in error
    assert not (tmp_path / "doc" / "datasheet.md").exists()


# signoff's table.md

def test_statuses_by_row(tmp_path):
    write_table(tmp_path / "table.md", [("Sensitivity, 2 pF", "met on the schematic"),
                                        ("Noise, stretch", "missed on the schematic (stretch)")])
    assert datasheet.read_statuses(tmp_path / "table.md") == {
        "Sensitivity, 2 pF": "met on the schematic", "Noise, stretch": "missed on the schematic (stretch)"}


@pytest.mark.parametrize("text", [
    None,
    "",
    "| Row | Limit | Status |\n|---|---|---|\n| a | b | met |\n",
    TABLE_TOP + "| Sensitivity | x | 1 | u | tt | 1 | met |\n",
    TABLE_TOP + "| Sensitivity | x | 1 | u | tt | 1 | 1 |  |\n",
], ids=["missing", "empty", "other_columns", "short_row", "no_status"])
def test_garbled_table_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "table.md").write_text(text)
    with pytest.raises(datasheet.measure.MeasureError, match="table.md"):
        datasheet.read_statuses(tmp_path / "table.md")


@pytest.mark.parametrize("order", [0, 1], ids=["schematic_first", "extracted_first"])
def test_misses_take_signoffs_status_not_the_limit(order):
    """A figure inside the limit that signoff calls missed is listed, and one outside it that signoff calls met is not."""
    spec = {"name": "noise", "about": "Noise", "max": 0.1, "unit": "aF/rtHz"}
    views = [("schematic", {"noise": [Figure("tt", 0.05, "")]}, {"Noise": "missed on the schematic"}),
             ("extracted", {"noise": [Figure("tt", 0.2, "")]}, {"Noise": "met on the schematic"})]
    if order:
        views.reverse()
    missed, absent = datasheet.misses([spec], views)
    assert absent == []
    assert missed == ["Noise in the schematic run (0.05000 (tt) against at most 0.1 aF/rtHz)"]


def test_row_without_status_fails():
    spec = {"name": "noise", "about": "Noise", "max": 0.1}
    with pytest.raises(datasheet.measure.MeasureError, match="no row 'Noise'"):
        datasheet.misses([spec], [("extracted", {"noise": [Figure("tt", 0.05, "")]}, {})])


@pytest.mark.parametrize("stopped", ["schematic", "extracted"])
def test_a_stopped_run_reads_not_measured_and_an_absent_one_not_run(stopped):
    """An empty cell gives signoff's "not measured" for the view whose run stopped, and "not run" without a status."""
    spec = {"name": "stretch", "about": "Stretch", "min": 5.0, "unit": "mV/fF"}
    figures = {"stretch": [Figure("tt", 6.0, "")]}
    views = {"schematic": {}, "extracted": figures} if stopped == "schematic" else {"schematic": figures, "extracted": {}}
    statuses = {stopped: {"Stretch": "not measured (stretch)"}}
    row = datasheet.results_table([spec], views["extracted"], views["schematic"], None, with_model=False,
                                  statuses=statuses).splitlines()[-1]
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[2:] == (["not measured", "6.000 (tt)"] if stopped == "schematic" else ["6.000 (tt)", "not measured"])
    row = datasheet.results_table([spec], views["extracted"], views["schematic"], None,
                                  with_model=False).splitlines()[-1]
    assert "not run" in row and "not measured" not in row


# model logs

def test_model_case_reads_every_name():
    model = datasheet.read_model(CASES)
    assert set(model) == {"tt", "ss_cold", "ff_hot"}
    assert all(set(figures) == set(datasheet.MODEL_NAMES) for figures in model.values())
    assert model["tt"]["sens_mv_per_ff"] == 6.21
    assert model["ss_cold"]["offset_ff"] == -0.31


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("snr_db = 88.4\n", ""), "no snr_db"),
    (lambda text: text.replace("snr_db = 88.4", "snr_db = high"), "not a number"),
    (lambda text: text + "snr_db = 80.0\n", "twice"),
], ids=["missing_name", "not_a_number", "two_values"])
def test_garbled_model_log_fails(tmp_path, change, message):
    shutil.copytree(CASES, tmp_path / "model")
    log = tmp_path / "model" / "tt" / "command.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(datasheet.measure.MeasureError, match=message):
        datasheet.read_model(tmp_path / "model")


def test_missing_model_log_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "model")
    (tmp_path / "model" / "ff_hot" / "command.log").unlink()
    with pytest.raises(datasheet.measure.MeasureError, match="ff_hot/command.log"):
        datasheet.read_model(tmp_path / "model")


# a whole run

@pytest.fixture
def runs(tmp_path):
    """Small runs of every input, with known curves."""
    extracted = tmp_path / "extracted"
    write_values(extracted / "values.csv", [
        "sensitivity,tt cpar=2p,6.27,mV/fF,schematic",
        "sensitivity,ss_cold cpar=2p,5.71,mV/fF,schematic",
        "sensitivity,ff_hot cpar=2p,6.85,mV/fF,schematic",
        "noise_stretch,tt cpar=2p temp=85,0.0624,aF/rtHz,schematic",
    ])
    write_values(tmp_path / "schematic" / "values.csv", ["sensitivity,tt cpar=2p,6.28,mV/fF,schematic"])
    sensitivity = "Sensitivity, 6.37 mV/fF within 20%, 2 pF parasitic"
    write_table(extracted / "table.md", [(sensitivity, "met on the schematic"),
                                         ("Input-referred noise at the carrier, stretch",
                                          "missed on the schematic (stretch)")])
    write_table(tmp_path / "schematic" / "table.md", [(sensitivity, "met on the schematic"),
                                                      ("Bias start-up on a supply ramp", "met on the schematic")])

    time = np.arange(0, 150e-6, 10e-9)
    delta = np.interp(time, [0, 25e-6, 25.1e-6, 50e-6, 50.1e-6, 75e-6, 75.1e-6, 100e-6, 100.1e-6, 125e-6,
                             125.1e-6, 150e-6], [0, 0, -10, -10, -5, -5, 0, 0, 5, 5, 10, 10])
    write_wrdata(extracted / "transfer" / "tt_cpar_2p" / "transfer.txt", time, 0.45 + 6.27e-3 * delta, delta)
    write_wrdata(extracted / "function" / "tt" / "function.txt", time,
                 0.45 + 63.7e-3 * np.sin(2 * np.pi * 20e3 * (time - 25e-6)) * (time >= 25e-6))

    # double injection of T = 1000 / ((1 + jf/10k)(1 + jf/100M)), 84 deg of margin near 10 MHz
    freq = np.logspace(4, 9.7, 200)
    gain = 1000 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 1e8))
    either = 2 * gain + 1
    for corner in datasheet.CORNERS:
        for cpar in ("0.5p", "2p"):
            write_wrdata(extracted / "charge_amp_loop" / f"{corner}_cpar_{cpar}" / "loop.txt", freq,
                         -either, np.ones_like(either), np.ones_like(either), either / (1 + either))

    for corner, tau in zip(datasheet.CORNERS, (3e-6, 4.5e-6, 2e-6)):
        folder = extracted / "power_down" / corner
        folder.mkdir(parents=True)
        write_power_down(folder / "power_down.txt", power_down_run(tau=tau))

    # two drawn blocks, of 100 by 50 and 30 by 20 um, and their own runs
    import klayout.db
    for block, (width, height) in (("bias", (100, 50)), ("demodulator", (30, 20))):
        layout = klayout.db.Layout()
        top = layout.create_cell(block)
        top.shapes(layout.layer(8, 0)).insert(klayout.db.DBox(0, 0, width, height))
        (tmp_path / "gds").mkdir(exist_ok=True)
        layout.write(str(tmp_path / "gds" / f"{block}.gds"))
    write_values(tmp_path / "blocks" / "bias" / "spec" / "values.csv", [
        "startup,tt,1.70,us,extracted", "startup,ss_cold,2.40,us,extracted", "startup,ff_hot,1.10,us,extracted"])
    write_table(tmp_path / "blocks" / "bias" / "spec" / "table.md",
                [("Bias start-up on a supply ramp, extracted block", "met")])
    write_values(tmp_path / "blocks" / "demodulator" / "spec" / "values.csv", [
        "break_before_make,ff_hot,0.103,ns,extracted", "on_resistance,ss_cold,711.5,ohm,extracted"])
    write_table(tmp_path / "blocks" / "demodulator" / "spec" / "table.md", [
        ("Gap between one gate breaking and the other making, worst clock edge, extracted block (project row)", "met"),
        ("Largest transmission-gate on-resistance over 0.3 to 0.6 V input, extracted block (project row)", "met")])
    write_values(tmp_path / "schematic" / "values.csv", [
        "sensitivity,tt cpar=2p,6.28,mV/fF,schematic", "bias_startup,tt,1.71,us,schematic"])

    noise = tmp_path / "noise"
    wide = np.logspace(5, np.log10(5e8), 60)
    write_wrdata(noise / "noise_wide.txt", wide, 3e-7 / np.sqrt(1 + (wide / 4e7) ** 2))
    harmonics = 2e6 * np.arange(1, 100, 2)
    write_raw(noise / "noise_chopped.raw", harmonics,
              {"onoise_rvcm": 3e-7 / np.sqrt(1 + (harmonics / 4e7) ** 2)})
    return tmp_path


def arguments(runs, model=None, blocks=True):
    """The datasheet's options for the small runs, without the model unless one is named."""
    argv = ["--extracted", str(runs / "extracted"), "--schematic", str(runs / "schematic"),
            *(["--model", str(model)] if model else ["--without-model"]),
            "--noise", str(runs / "noise"), "--out", str(runs / "doc")]
    if blocks:
        argv += ["--block-runs", str(runs / "blocks"), "--gds", str(runs / "gds"), "--blocks", "bias", "demodulator"]
    return argv


def test_whole_datasheet_from_small_runs(runs, capsys):
    out = runs / "doc"
    assert datasheet.main(arguments(runs, model=CASES)) == 0, capsys.readouterr().err
    text = (out / "datasheet.md").read_text()
    assert text.splitlines()[2].startswith("Generated by `python3 -m readout.datasheet --extracted ")
    assert "5.710 (ss_cold) / 6.270 / 6.850 (ff_hot)" in text
    assert "5.640 (ss_cold) / 6.210 / 6.800 (ff_hot)" in text
    assert "| SNR in the 100 Hz rate band | dB | 88.40 | 89.10 | 87.60 |" in text
    assert "Input-referred noise at the carrier, stretch in the extracted run" in text
    assert "Every binding row that has a figure is met in both transistor views." in text
    assert "model_rate_spectrum.png" in text
    # wake-up of 3, 4.5 and 2 us exponentials onto a 0.64 mV band
    assert "| Power-down (en low) | uA | 0.1000 | 0.1000 | 0.1000 |" in text
    assert "| Wake-up from en rising | us | 20.24 | 30.21 | 13.58 |" in text
    for name in ("transfer_tt", "charge_amp_loop", "noise_density", "tone_tt"):
        assert matplotlib.image.imread(out / f"{name}.png").shape[:2] == (320, 700)
    # the blocks' sizes, their sum and each block row beside its channel row on the schematic
    assert "| bias | 100.0 um | 50.0 um | 5000 um² |" in text
    assert "| demodulator | 30.0 um | 20.0 um | 600 um² |" in text
    assert "| all five blocks | | | 5600 um² |" in text
    assert ("| bias | Bias start-up on a supply ramp, extracted block | at most 5 us | 1.710 (tt) | "
            "1.100 (ff_hot) / 1.700 / 2.400 (ss_cold) | met |") in text
    assert "| no channel row | 711.5 (ss_cold) | met |" in text


def test_block_row_missing_from_its_table_ends_the_run(runs, capsys):
    write_table(runs / "blocks" / "bias" / "spec" / "table.md", [("Some other row", "met")])
    assert datasheet.main(arguments(runs)) == 1
    assert "Bias start-up on a supply ramp, extracted block" in capsys.readouterr().err
    assert not (runs / "doc").exists()


def test_missing_block_layout_ends_the_run(runs, capsys):
    (runs / "gds" / "demodulator.gds").unlink()
    assert datasheet.main(arguments(runs)) == 1
    assert "demodulator.gds" in capsys.readouterr().err


def test_missing_curve_ends_the_run(runs, capsys):
    (runs / "noise" / "noise_wide.txt").unlink()
    assert datasheet.main(arguments(runs)) == 1
    assert "noise_wide.txt" in capsys.readouterr().err
    assert not (runs / "doc").exists()


def test_missing_power_down_run_ends_the_run(runs, capsys):
    (runs / "extracted" / "power_down" / "ff_hot" / "power_down.txt").unlink()
    assert datasheet.main(arguments(runs, blocks=False)) == 1
    assert "ff_hot/power_down.txt" in capsys.readouterr().err
    assert not (runs / "doc").exists()


def test_missing_model_ends_the_run(runs, capsys):
    assert datasheet.main(arguments(runs, model=runs / "no_model", blocks=False)) == 1
    assert "no_model: no model run" in capsys.readouterr().err


# the function plot

@pytest.mark.parametrize("content", [None, "time out\n1 2 3\n"], ids=["missing", "garbled"])
def test_plot_reports_a_bad_file(tmp_path, capsys, content):
    data = tmp_path / "function.txt"
    if content is not None:
        data.write_text(content)
    assert plot.main([str(data), str(tmp_path / "out.png")]) == 1
    assert "function.txt" in capsys.readouterr().err
    assert not (tmp_path / "out.png").exists()
