import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import write_raw
from readout import measure as readout_measure
from readout import post


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write(path, *columns):
    scale = columns[0]
    np.savetxt(path, np.column_stack([c for vector in columns[1:] for c in (scale, vector)]))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_offset_sign_and_scale(run_folder, capsys):
    time = np.arange(0, 45e-6, 5e-9)
    delta = np.interp(time, [0, 25e-6, 25.1e-6, 45e-6], [0, 0, 10, 10])
    # 6.37 mV above vcm at 0 fF and 6.37 mV/fF: +1 fF
    write(run_folder / "offset.txt", time, 0.45 + 6.37e-3 * (1 + delta), delta)
    assert post.main(["offset"]) == 0
    result = figures(capsys)
    assert result["offset_ff"] == pytest.approx(1.0, rel=1e-6)
    assert result["offset_sens_mv_per_ff"] == pytest.approx(6.37, rel=1e-6)


def test_offset_refuses_a_run_without_its_step(run_folder):
    time = np.arange(0, 45e-6, 5e-9)
    write(run_folder / "offset.txt", time, 0.45 + 0 * time, 0 * time)
    assert post.main(["offset"]) == 1


def test_parasitic_change_both_orders(run_folder, capsys):
    time = np.arange(0, 75e-6, 5e-9)
    delta = np.interp(time, [0, 25e-6, 25.1e-6, 50e-6, 50.1e-6, 75e-6], [0, 0, -10, -10, 10, 10])
    for low, high in ((6.37e-3, 6.0e-3), (6.0e-3, 6.37e-3)):
        write(run_folder / "parasitic_low.txt", time, 0.45 + low * delta, delta)
        write(run_folder / "parasitic_high.txt", time, 0.45 + high * delta, delta)
        assert post.main(["parasitic"]) == 0
        result = figures(capsys)
        assert result["sens_change_pct"] == pytest.approx(100 * abs(high - low) / low, rel=1e-4)
        assert result["sens_change_pct"] > 5


def test_startup_settles_and_reads_working_current(run_folder, capsys):
    time = np.linspace(0, 20e-6, 20001)
    resistance = 8.6e3
    current = 10e-6 * (1 - np.exp(-np.clip(time - 0.5e-6, 0, None) / 0.2e-6))
    supply = 1.2 * np.clip(time / 1e-6, 0, 1)
    kick = np.where(time < 0.8e-6, supply, 0.01)
    write(run_folder / "startup.txt", time, current * resistance, np.full_like(time, 1 / resistance), kick, supply)
    assert post.main(["startup"]) == 0
    result = figures(capsys)
    assert result["ref_current_ua"] == pytest.approx(10, rel=1e-6)
    assert result["settle_us"] == pytest.approx(0.5 + 0.2 * np.log(50), rel=2e-3)


_RAMP = 1.2 * np.clip(np.linspace(0, 20e-6, 2001) / 1e-6, 0, 1)


@pytest.mark.parametrize("v_resistor, siemens, kick_share, supply, current_ua", [
    # dead bias: leakage only, constant from the end of the ramp, so it "settles" at 1 us
    (1e-9 * 8.6e3 * _RAMP / 1.2, 1 / 8.6e3, 0.0, _RAMP, 1e-3),
    # stuck start-up: twice the working current is still inside the window, kick stays high
    (0.112, 1 / 9.4e3, 0.98, 1.08, 0.112 / 9.4e3 * 1e6),
    # current above the working window, start-up released
    (0.204, 1 / 8.6e3, 0.0, 1.2, 0.204 / 8.6e3 * 1e6),
], ids=["dead", "never_releases", "above_window"])
def test_startup_reads_run_length_when_not_settled(run_folder, capsys, v_resistor, siemens, kick_share,
                                                   supply, current_ua):
    time = np.linspace(0, 20e-6, 2001)
    v_resistor, siemens, supply = (np.broadcast_to(x, time.shape) for x in (v_resistor, siemens, supply))
    write(run_folder / "startup.txt", time, v_resistor, siemens, kick_share * supply, supply)
    assert post.main(["startup"]) == 0
    result = figures(capsys)
    assert result["ref_current_ua"] == pytest.approx(current_ua, rel=1e-5)
    assert result["kick_share"] == pytest.approx(kick_share, abs=1e-9)
    assert result["settle_us"] == pytest.approx(20)


def test_function_prints_the_tone_and_its_lag(run_folder, capsys):
    time = np.linspace(0, 125e-6, 25001)
    drive = np.sin(2 * np.pi * 20e3 * (time - 25e-6) - np.radians(17)) * (time >= 25e-6)
    write(run_folder / "function.txt", time, 0.45 + 62.5e-3 * drive)
    assert post.main(["function"]) == 0
    result = figures(capsys)
    assert result["tone_mv"] == pytest.approx(62.5, rel=2e-3)
    assert result["tone_phase_deg"] == pytest.approx(-17, abs=0.1)


def write_loop(path, freq, ota, beta=0.5, output_ohm=1e3, load_ohm=5e3):
    """Both injection runs around an OTA of gain `ota` with output resistance."""
    a_beta = ota * beta
    v_fb = 1 / (1 + a_beta + output_ohm / load_ohm)
    node = 1 / ((1 + a_beta) / output_ohm + 1 / load_ohm)
    vectors = (v_fb - 1, v_fb, beta * v_fb, node * (1 + a_beta) / output_ohm)
    np.savetxt(path, np.column_stack([c for v in vectors for c in (freq, v.real, v.imag)]))


def test_loop_reads_each_dc_gain_with_its_load(run_folder, capsys):
    freq = np.logspace(2, 9.5, 376)
    write_loop(run_folder / "loop.txt", freq, 900 / (1 + 1j * freq / 400e3))
    write_loop(run_folder / "inverter_loop.txt", freq, 600 / (1 + 1j * freq / 500e3))
    assert post.main(["loop"]) == 0
    result = figures(capsys)
    # 1k into 5k leaves 5/6 of the gain
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(750), abs=0.01)
    assert result["inverter_dc_gain_db"] == pytest.approx(20 * np.log10(500), abs=0.01)
    assert result["gbw_mhz"] == pytest.approx(300, rel=0.01)


def test_loop_refuses_a_sweep_that_starts_on_the_slope(run_folder, capsys):
    freq = np.logspace(4, 9.5, 276)
    write_loop(run_folder / "loop.txt", freq, 900 / (1 + 1j * freq / 20e3))
    assert post.main(["loop"]) == 1
    assert "start lower" in capsys.readouterr().err


def test_loop_refuses_a_garbled_file(run_folder):
    freq = np.logspace(2, 9.5, 376)
    write_loop(run_folder / "loop.txt", freq, 900 / (1 + 1j * freq / 400e3))
    lines = (run_folder / "loop.txt").read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    (run_folder / "loop.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["loop"]) == 1


def test_missing_file_fails(run_folder):
    for bench in ("loop", "transfer", "parasitic", "function", "offset", "noise", "startup"):
        assert post.main([bench]) == 1


def test_unknown_bench_is_a_usage_error():
    assert post.main(["nokit"]) == 2


def test_ngspice_two_pole_loop_against_hand_value(ngspice, monkeypatch, capsys):
    folder = ngspice("two_pole_loop.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main(["loop"]) == 0
    result = figures(capsys)

    # by hand: A(f) beta with beta = 1/2, and the 1k output resistance into
    # the 20k divider parallel with 1 pF
    def loop(f):
        s = 2j * np.pi * f
        a = 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 30e6))
        load = 1 / (1 / 20e3 + s * 1e-12)
        return a * 0.5 * load / (load + 1e3)

    crossover = brentq(lambda f: abs(loop(f)) - 1, 1e4, 1e9)
    margin = 180 + np.degrees(np.angle(loop(crossover)))
    assert result["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=5e-3)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    # OTA gain with its load: A Z / (Z + Ro), just under the 1 MHz of the
    # gain-bandwidth product because of the 1k into 20k
    def ota(f):
        a = 1000 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 30e6))
        load = 1 / (1 / 20e3 + 2j * np.pi * f * 1e-12)
        return a * load / (load + 1e3)

    gbw = brentq(lambda f: abs(ota(f)) - 1, 1e4, 1e7)
    assert result["gbw_mhz"] == pytest.approx(gbw / 1e6, rel=5e-3)
    assert 0.94 < gbw / 1e6 < 0.96
    # and its DC gain, 1000 into the same 20k / 21k
    assert result["dc_gain_db"] == pytest.approx(20 * np.log10(1000 * 20 / 21), abs=0.01)


def test_ngspice_sensor_gives_one_millivolt_per_femtofarad(ngspice, monkeypatch, capsys):
    folder = ngspice("sensor_check.spice")
    from readout import measure
    _, (ac,) = measure.read_wrdata(folder / "sensor_ac.txt", 1)
    time, (out, delta, carrier) = measure.read_wrdata(folder / "sensor_tran.txt", 3)
    # 0.5 V carriers on 0.5 pF: 1 mV/fF, less 0.3% for the 2 MOhm
    assert abs(ac[0]) == pytest.approx(1e-3, rel=0.01)
    tran = measure.tone_amplitude(time, out, carrier[0], time[-1] - 4 / carrier[0], 4) / delta[0]
    assert tran == pytest.approx(abs(ac[0]), rel=0.01)


PAIR = "onoise_n.xchip.xcharge.xm1a.nsg13_lv_pmos"
VCM = "onoise_rvcm"
INVERTER = "onoise_n.xchip.xpost.xmpos_inv.nsg13_lv_pmos"
FILTER = "onoise_n.xfilter_bb.xr1a.nr1"


def write_noise_run(folder, gain=9.8e-3, carrier_density=4e-7, straight_density=2e-8, baseband_density=1.2e-7,
                    baseband_gain=0.95 - 0.29j):
    """Files of a noise run with a flat chopped spectrum to 31 fc, three
    quarters of it from the pair and a quarter from the vcm source."""
    carrier = 2e6
    np.savetxt(folder / "noise_ac.txt", [[carrier, gain, 0.0]])
    harmonics = carrier * np.arange(1, 100, 2)
    flat = np.where(harmonics < 32 * carrier, carrier_density, 1e-9)
    write_raw(folder / "noise_chopped.raw", harmonics, {PAIR: flat * np.sqrt(0.75), VCM: flat * 0.5})
    write_raw(folder / "noise_straight.raw", 20e3, {INVERTER: straight_density})
    np.savetxt(folder / "noise_baseband_gain.txt", [[20e3, baseband_gain.real, baseband_gain.imag]])
    write_raw(folder / "noise_baseband_high.raw", 20e3, {FILTER: baseband_density})
    write_raw(folder / "noise_baseband_low.raw", 20e3, {FILTER: baseband_density})
    time = np.arange(0, 8e-6, 5e-9)
    # a clock tone of 8% of the signal in both runs, which the difference takes out
    clock = 0.08 * gain * np.cos(2 * np.pi * carrier * time)
    write(folder / "noise_tran.txt", time, gain * np.sin(2 * np.pi * carrier * time) + clock,
          np.ones_like(time), np.full_like(time, carrier))
    write(folder / "noise_tran_zero.txt", time, clock, np.zeros_like(time), np.full_like(time, carrier))


def test_noise_refers_each_part_to_the_input(run_folder, capsys):
    write_noise_run(run_folder)
    assert post.main(["noise"]) == 0
    result = figures(capsys)
    assert result["carrier_noise_af_rthz"] == pytest.approx(1e3 * 4e-7 / 9.8e-3, rel=1e-5)
    assert result["harmonics_summed"] == 33
    to_af = 1e3 / (2 / np.pi * 9.8e-3)
    chopped = to_af * 4e-7 * np.sqrt(np.sum(8 / (np.pi * np.arange(1, 32, 2)) ** 2))
    straight = to_af * 2e-8
    baseband = to_af * 1.2e-7 / abs(0.95 - 0.29j)
    assert result["chopped_noise_af_rthz"] == pytest.approx(chopped, rel=1e-5)
    assert result["straight_noise_af_rthz"] == pytest.approx(straight, rel=1e-5)
    assert result["baseband_noise_af_rthz"] == pytest.approx(baseband, rel=1e-5)
    total = np.sqrt(chopped ** 2 + straight ** 2 + baseband ** 2)
    assert result["noise_af_rthz"] == pytest.approx(total, rel=1e-5)
    assert result["gain_agreement_pct"] < 0.1


def test_noise_splits_the_total_among_the_groups(run_folder, capsys):
    write_noise_run(run_folder)
    assert post.main(["noise"]) == 0
    result = figures(capsys)
    total = result["noise_af_rthz"]
    chopped = result["chopped_noise_af_rthz"]
    assert result["noise_input_pair_af_rthz"] == pytest.approx(chopped * np.sqrt(0.75), rel=1e-5)
    assert result["noise_sources_af_rthz"] == pytest.approx(chopped * 0.5, rel=1e-5)
    assert result["noise_inverting_copy_af_rthz"] == pytest.approx(result["straight_noise_af_rthz"], rel=1e-5)
    assert result["noise_lowpass_resistors_af_rthz"] == pytest.approx(result["baseband_noise_af_rthz"], rel=1e-5)
    groups = [value for name, value in result.items() if name.startswith("noise_") and name != "noise_af_rthz"]
    assert np.sqrt(np.sum(np.square(groups))) == pytest.approx(total, rel=1e-5)


def test_noise_groups_follow_the_cells_names():
    cases = {"xchip.xcharge.xm1a": "input_pair", "xchip.xcharge.xm2b": "input_pair",
             "xchip.xcharge.xm3": "mirror", "xchip.xcharge.xrtail_filter": "tail",
             "xchip.xcharge.xr5": "r_chain", "xchip.xcharge.xcc": "second_stage",
             "xchip.xpost.xr2_3": "post_resistors", "xchip.xpost.xrfb_1": "inverting_copy",
             "xchip.xpost.xmdrive_inv": "inverting_copy", "xchip.xpost.xmdrive": "post_ota",
             "xdemod_bb.xmn_a": "commutator", "xfilter_bb.xr2c": "lowpass_resistors",
             "xchip.xfilter.xm1": "lowpass_follower", "rvcm": "sources", "xchip.xcharge.rfloat0": "other"}
    assert {path: post.noise_group(path) for path in cases} == cases


def test_noise_doubles_with_half_the_gain(run_folder, capsys):
    write_noise_run(run_folder)
    assert post.main(["noise"]) == 0
    full = figures(capsys)["noise_af_rthz"]
    write_noise_run(run_folder, gain=4.9e-3)
    assert post.main(["noise"]) == 0
    assert figures(capsys)["noise_af_rthz"] == pytest.approx(2 * full, rel=1e-5)


def test_noise_refuses_a_zero_run_with_an_imbalance(run_folder):
    write_noise_run(run_folder)
    time, (value, delta, carrier) = readout_measure.read_wrdata(run_folder / "noise_tran_zero.txt", 3)
    write(run_folder / "noise_tran_zero.txt", time, value, delta + 1, carrier)
    assert post.main(["noise"]) == 1


def test_noise_refuses_a_missing_baseband_run(run_folder):
    write_noise_run(run_folder)
    (run_folder / "noise_baseband_low.raw").unlink()
    assert post.main(["noise"]) == 1


def test_noise_refuses_devices_that_miss_the_total(run_folder):
    write_noise_run(run_folder)
    path = run_folder / "noise_straight.raw"
    lines = path.read_text().splitlines()
    # the last value is the total; a total twice the device's own is not a split
    lines[-1] = f"\t{4e-8:.15e}"
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["noise"]) == 1


def test_noise_refuses_a_truncated_raw_file(run_folder):
    write_noise_run(run_folder)
    path = run_folder / "noise_chopped.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    assert post.main(["noise"]) == 1


def test_ngspice_divider_splits_as_its_resistors(ngspice):
    from readout import measure
    folder = ngspice("noise_split.spice")
    names, values = measure.read_raw(folder / "noise_split.raw")
    total = values[:, names.index("onoise_spectrum")]
    sources = measure.noise_sources(names, values, total)
    assert set(sources) == {"rvcm", "rcarp"}
    # each resistor's 4kTR through the divider of the other: power 3 to 1
    assert (sources["rcarp"][0] / sources["rvcm"][0]) ** 2 == pytest.approx(1 / 3, rel=1e-3)
    parallel = 1e3 * 3e3 / 4e3
    assert total[0] == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300.15 * parallel), rel=1e-3)


# block noise

def test_block_noise_keeps_the_blocks_devices_in_the_channels_groups(tmp_path):
    harmonics = 2e6 * np.arange(1, 8, 2)
    write_raw(tmp_path / "block.raw", harmonics, {
        "onoise_n.xdut.xm1a.nsg13_lv_pmos": 3e-9, "onoise_n.xdut.xm2b.nsg13_lv_pmos": 4e-9,
        "onoise_r.xdut.xr3.nr1": 2e-9, "onoise_n.xpost.xmneg.nsg13_lv_pmos": 9e-9, "onoise_rvcm": 1e-9})
    frequency, groups = post.block_noise(tmp_path, "block.raw", {"xdut": "xchip.xcharge", "": ""})
    assert np.allclose(frequency, harmonics)
    # both pair halves add in power, the post-amplifier's device is left out
    assert set(groups) == {"input_pair", "r_chain", "sources"}
    assert np.allclose(groups["input_pair"], 5e-9, rtol=1e-12)
    assert np.allclose(groups["r_chain"], 2e-9, rtol=1e-12)
    assert np.allclose(groups["sources"], 1e-9, rtol=1e-12)
    # without the top level, and narrowed to some groups
    _, groups = post.block_noise(tmp_path, "block.raw", {"xdut": "xchip.xcharge"}, ("r_chain",))
    assert set(groups) == {"r_chain"}
    _, groups = post.block_noise(tmp_path, "block.raw", {"xpost": "xchip.xpost"})
    assert set(groups) == {"post_ota"}
    assert np.allclose(groups["post_ota"], 9e-9, rtol=1e-12)


def test_block_noise_refuses_a_run_without_the_block(tmp_path):
    write_raw(tmp_path / "block.raw", 20e3, {"onoise_n.xpost.xmneg.nsg13_lv_pmos": 9e-9})
    with pytest.raises(readout_measure.MeasureError):
        post.block_noise(tmp_path, "block.raw", {"xdut": "xchip.xcharge"})
    with pytest.raises(readout_measure.MeasureError):
        post.block_noise(tmp_path, "missing.raw", {"xpost": "xchip.xpost"})


# headroom

def headroom_log(margins):
    lines = ["Circuit: Headroom", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{name}_margin_v = {value}" for name, value in margins.items()]
    return "\n".join(lines) + "\n"


def all_margins(value=0.2):
    return {f"{ota}_{device}": value for ota, devices in post.HEADROOM_DEVICES.items() for device in devices}


@pytest.mark.parametrize("first, second", [(-0.0752, 0.0283), (0.0283, -0.0752)])
def test_headroom_picks_the_least_margin_in_both_orders(run_folder, capsys, first, second):
    margins = all_margins()
    margins["pa_xmcas_mirror"], margins["lp_hi_xmt"] = first, second
    (run_folder / "run.log").write_text(headroom_log(margins))
    assert post.main(["headroom"]) == 0
    captured = capsys.readouterr()
    assert float(captured.out.split(" = ")[1]) == pytest.approx(-0.0752)
    assert ("pa_xmcas_mirror" if first < second else "lp_hi_xmt") in captured.err


@pytest.mark.parametrize("change", [
    lambda margins: margins.pop("inv_xmdrive_inv"),
    lambda margins: margins.update(ca_xm5="nan"),
], ids=["missing_device", "not_a_number"])
def test_headroom_refuses_a_device_left_out(run_folder, change):
    margins = all_margins()
    change(margins)
    (run_folder / "run.log").write_text(headroom_log(margins))
    assert post.main(["headroom"]) == 1


def test_headroom_refuses_a_missing_log(run_folder):
    assert post.main(["headroom"]) == 1
