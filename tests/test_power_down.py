import numpy as np
import pytest

from conftest import power_down_run as run, write_power_down as write
from conftest import HIGH, LOW, PERIOD, STEP_V, STOP, TAU
from readout import measure, post


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_known_wake_up_current_and_levels(run_folder, capsys):
    write(run_folder / "power_down.txt", run())
    assert post.main(["power_down"]) == 0
    result = figures(capsys)

    # the period mean of the exponential enters the band one lag later
    scale = TAU / PERIOD * (np.exp(PERIOD / TAU) - 1)
    expected = TAU * np.log(abs(STEP_V) * scale / post.WAKE_BAND_V)
    assert result["wake_up_us"] == pytest.approx(1e6 * expected, rel=2e-3)
    assert result["idd_off_ua"] == pytest.approx(0.1, rel=1e-3)
    assert result["idd_on_ma"] == pytest.approx(2.9, rel=1e-6)
    assert result["return_mv"] == pytest.approx(0.3, abs=0.02)
    assert result["gate_n_in_off_v"] == pytest.approx(0.0, abs=1e-9)
    assert result["gate_p_in_off_v"] == pytest.approx(1.2)
    assert result["gate_n_inv_off_v"] == pytest.approx(0.01)
    assert result["gate_p_inv_off_v"] == pytest.approx(1.19)
    assert result["kick_off_v"] == pytest.approx(1.19)
    assert result["follower_in_off_v"] == pytest.approx(0.15)


def test_wake_up_doubles_with_the_time_constant(run_folder, capsys):
    results = []
    for tau in (TAU, 2 * TAU):
        write(run_folder / "power_down.txt", run(tau=tau))
        assert post.main(["power_down"]) == 0
        results.append(figures(capsys)["wake_up_us"])
    assert results[1] / results[0] == pytest.approx(2, rel=0.02)


def test_slow_drift_reads_as_late_wake_up(run_folder, capsys):
    # 2 mV more over the 60 us after en rises: out comes within the band of
    # the last 5 us' mean only when the drift left is under the band
    slope = 2e-3 / 60e-6
    write(run_folder / "power_down.txt", run(drift=slope))
    assert post.main(["power_down"]) == 0
    expected = STOP - post.LEVEL_S / 2 - HIGH - post.WAKE_BAND_V / slope + PERIOD / 2
    assert figures(capsys)["wake_up_us"] == pytest.approx(1e6 * expected, rel=0.01)


@pytest.mark.parametrize("before, final", [(0.5, 0.5012), (0.5012, 0.5)])
def test_return_has_its_sign_in_both_orders(run_folder, capsys, before, final):
    write(run_folder / "power_down.txt", run(before=before, final=final))
    assert post.main(["power_down"]) == 0
    assert figures(capsys)["return_mv"] == pytest.approx(1e3 * (final - before), abs=0.02)


def test_en_rising_first_is_refused(run_folder):
    write(run_folder / "power_down.txt", run(low=HIGH, high=LOW))
    assert post.main(["power_down"]) == 1


def test_missing_and_garbled_runs_fail(run_folder):
    assert post.main(["power_down"]) == 1
    write(run_folder / "power_down.txt", run()[:-1])
    assert post.main(["power_down"]) == 1


def test_running_mean_takes_whole_periods_of_ripple():
    time = np.sort(np.concatenate([np.linspace(0, 5e-6, 3001), [1.2345e-6, 3.21e-6]]))
    value = 0.45 + 0.1 * np.sin(2 * np.pi * time / PERIOD)
    grid, mean = measure.running_mean(time, value, PERIOD)
    assert grid[0] == pytest.approx(PERIOD)
    assert np.allclose(mean, 0.45, atol=1e-5)
    with pytest.raises(measure.MeasureError):
        measure.running_mean(time, value, 10e-6)


def test_crossings_tell_a_rise_from_a_fall():
    time = np.linspace(0, 4, 401)
    value = np.interp(time, [0, 1, 2, 3, 4], [0, 0, 1, 1, 0])
    edges = measure.crossings(time, value, 0.5)
    assert [sign for _, sign in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(1.5)
    assert edges[1][0] == pytest.approx(3.5)


def test_settle_within_an_absolute_band():
    time = np.linspace(0, 10, 10001)
    value = 1 + np.exp(-time)
    assert measure.settle_within(time, value, 1.0, 1e-3) == pytest.approx(np.log(1e3), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_within(time, value, 0.5, 1e-3)
