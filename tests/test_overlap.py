import numpy as np
import pytest

from readout import measure, overlap

PERIOD = 500e-9
VDD = 1.2
STOP = 2.75 * PERIOD
STEP = 10e-12
RAMP = 0.2e-9

# delays in ns from the clock's mid-swing, at a rising and at a falling edge
RISE = {"gate_n_inv": 0.30, "gate_p_inv": 0.40, "gate_p_in": 0.50, "gate_n_in": 0.55}
FALL = {"gate_n_in": 0.20, "gate_p_in": 0.25, "gate_n_inv": 0.45, "gate_p_inv": 0.55}

# levels while clk is low: the in_inv gate conducts
LOW = {"gate_n_in": 0.0, "gate_p_in": VDD, "gate_n_inv": VDD, "gate_p_inv": 0.0}


def ramps(time, start_level, instants, levels):
    """Piecewise-linear steps, each crossing mid-swing at its instant."""
    points_t, points_v = [time[0]], [start_level]
    level = start_level
    for instant, new in zip(instants, levels):
        points_t += [instant - RAMP / 2, instant + RAMP / 2]
        points_v += [level, new]
        level = new
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def waveforms(rise=RISE, fall=FALL, per_edge=None):
    """A clock with 1 ns edges, the four drives and a supply current of 1 uA mean.

    per_edge(index, name, delay) may change a drive's delay at the edge of that
    index (0 is the rising edge at t = 0).
    """
    time = np.arange(0.0, STOP, STEP)
    edges = np.arange(0.0, STOP - 1e-9, PERIOD / 2) + 0.5e-9
    clk = ramps(time, 0.0, edges, [VDD if k % 2 == 0 else 0.0 for k in range(edges.size)])
    drives = {}
    for name, start in LOW.items():
        instants, levels = [], []
        for index, edge in enumerate(edges):
            delays = rise if index % 2 == 0 else fall
            delay = delays[name]
            if per_edge is not None:
                delay = per_edge(index, name, delay)
            instants.append(edge + 1e-9 * delay)
            levels.append(VDD - start if index % 2 == 0 else start)
        drives[name] = ramps(time, start, instants, levels)
    current = -1e-6 * (1 + np.sin(2 * np.pi * time / PERIOD))
    return time, clk, drives, current


def write(path, time, clk, drives, current):
    vectors = [clk, *(drives[name] for name in overlap.DRIVES), current]
    np.savetxt(path, np.column_stack([c for vector in vectors for c in (time, vector)]))


def test_known_gaps_delays_and_current():
    result = overlap.figures(*waveforms())
    assert result["gap_rise_ns"] == pytest.approx(0.10, abs=1e-4)
    assert result["gap_fall_ns"] == pytest.approx(0.20, abs=1e-4)
    assert result["gap_worst_ns"] == pytest.approx(0.10, abs=1e-4)
    assert result["delay_rise_ns"] == pytest.approx(0.4375, abs=1e-4)
    assert result["delay_fall_ns"] == pytest.approx(0.3625, abs=1e-4)
    assert result["delay_skew_ns"] == pytest.approx(0.075, abs=1e-4)
    assert result["supply_ua"] == pytest.approx(1.0, rel=1e-3)


def test_make_before_break_reads_negative():
    # in_inv's NMOS makes at 0.15 ns, before in's PMOS breaks at 0.25 ns
    fall = dict(FALL, gate_n_inv=0.15)
    result = overlap.figures(*waveforms(fall=fall))
    assert result["gap_fall_ns"] == pytest.approx(-0.10, abs=1e-4)
    assert result["gap_worst_ns"] == pytest.approx(-0.10, abs=1e-4)
    assert result["gap_rise_ns"] == pytest.approx(0.10, abs=1e-4)


@pytest.mark.parametrize("rise_make, fall_make, worst", [(0.50, 0.45, 0.10), (0.60, 0.35, 0.10)])
def test_worst_gap_in_either_order(rise_make, fall_make, worst):
    # rising gap 0.10 against falling 0.20, then rising 0.20 against falling 0.10
    rise = dict(RISE, gate_p_in=rise_make, gate_n_in=rise_make + 0.05)
    fall = dict(FALL, gate_n_inv=fall_make, gate_p_inv=fall_make + 0.1)
    result = overlap.figures(*waveforms(rise, fall))
    assert result["gap_worst_ns"] == pytest.approx(worst, abs=1e-4)
    assert {round(result["gap_rise_ns"], 4), round(result["gap_fall_ns"], 4)} == {0.10, 0.20}


@pytest.mark.parametrize("narrow", [2, 4])
def test_worst_rising_edge_in_either_order(narrow):
    # rising edges 2 and 4 are counted; one of them makes 0.08 ns earlier
    def per_edge(index, name, delay):
        return delay - 0.08 if index == narrow and name == "gate_p_in" else delay

    result = overlap.figures(*waveforms(per_edge=per_edge))
    assert result["gap_rise_ns"] == pytest.approx(0.02, abs=1e-4)
    assert result["gap_fall_ns"] == pytest.approx(0.20, abs=1e-4)


def test_first_period_is_left_out():
    # an overlap while the buffers leave their operating point does not count
    def per_edge(index, name, delay):
        return 0.0 if index == 1 and name == "gate_n_inv" else delay

    result = overlap.figures(*waveforms(per_edge=per_edge))
    assert result["gap_fall_ns"] == pytest.approx(0.20, abs=1e-4)


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "overlap.txt", *waveforms())
    assert overlap.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gap_worst_ns"]) == pytest.approx(0.10, abs=1e-4)
    assert set(printed) == {"gap_rise_ns", "gap_fall_ns", "gap_worst_ns", "delay_rise_ns",
                            "delay_fall_ns", "delay_skew_ns", "supply_ua"}


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overlap.main([]) == 1


@pytest.mark.parametrize("damage", ["text", "nan", "columns"])
def test_garbled_file_fails(tmp_path, monkeypatch, damage):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time, clk, drives, current = waveforms()
    path = tmp_path / "overlap.txt"
    if damage == "columns":
        del drives["gate_p_inv"]
        vectors = [clk, *drives.values(), current]
        np.savetxt(path, np.column_stack([c for vector in vectors for c in (time, vector)]))
    else:
        write(path, time, clk, drives, current)
        lines = path.read_text().splitlines()
        lines[100] = "garbage here" if damage == "text" else lines[100].replace(lines[100].split()[3], "nan")
        path.write_text("\n".join(lines) + "\n")
    assert overlap.main([]) == 1


def test_drive_that_never_switches_fails():
    time, clk, drives, current = waveforms()
    drives["gate_p_in"] = np.full(time.size, VDD)
    with pytest.raises(measure.MeasureError):
        overlap.figures(time, clk, drives, current)


def test_record_without_a_counted_falling_edge_fails():
    time, clk, drives, current = waveforms()
    keep = time < 1.2 * PERIOD
    with pytest.raises(measure.MeasureError):
        overlap.figures(time[keep], clk[keep], {k: v[keep] for k, v in drives.items()}, current[keep])
