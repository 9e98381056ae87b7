import numpy as np
import pytest

from model import bench, measure, rate
from model.channel import ChargeAmp, Channel, FeedbackStage, LowPass
from readout import measure as readout_measure
from readout.measure import MeasureError

RING = 20e3


def ring_time(periods=10, points=200):
    return np.arange(0, periods / RING, 1 / (RING * points))


# synchronous detection

def test_cos_loss_of_a_known_lag():
    time = ring_time()
    lag = np.radians(20)
    value = 3.0 * np.cos(2 * np.pi * RING * time - lag)
    assert measure.rate_gain(time, value, RING, 3.0) == pytest.approx(np.cos(lag), rel=1e-6)
    assert measure.rate_gain(time, value, RING, 1.5) == pytest.approx(2 * np.cos(lag), rel=1e-6)


@pytest.mark.parametrize("lag_deg", [20.0, -20.0, 5.0])
def test_quadrature_leak_of_a_known_phase(lag_deg):
    time = ring_time()
    lag = np.radians(lag_deg)
    coriolis = np.cos(2 * np.pi * RING * time - lag)
    quadrature = 4.0 * np.sin(2 * np.pi * RING * time - lag)
    gain = measure.rate_gain(time, coriolis, RING, 1.0)
    leak = measure.quadrature_leak_pct(time, quadrature, RING, 4.0, gain)
    assert leak == pytest.approx(100 * abs(np.tan(lag)), rel=1e-6)


def test_synchronous_refuses_a_short_or_unpaired_record():
    time = ring_time()
    with pytest.raises(MeasureError):
        measure.synchronous(time[:50], np.ones(50), RING)
    with pytest.raises(MeasureError):
        measure.synchronous(time, np.ones(time.size - 1), RING)
    with pytest.raises(MeasureError):
        measure.rate_gain(time, np.cos(2 * np.pi * RING * time), RING, 0.0)


# SNR in a band

def tone_and_noise(amplitude, sigma, sample_hz=2000.0, seconds=8.0, tone_hz=10.0, seed=3):
    time = np.arange(0, seconds, 1 / sample_hz)
    noise = sigma * np.random.default_rng(seed).standard_normal(time.size)
    return amplitude * np.sin(2 * np.pi * tone_hz * time) + noise


def expected_snr_db(amplitude, sigma, sample_hz, band_hz):
    # white noise of variance sigma^2 spreads over sample_hz / 2
    return 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * band_hz / (sample_hz / 2)))


def test_snr_of_a_known_tone_in_a_known_band():
    value = tone_and_noise(1.0, 0.1)
    snr = measure.band_snr_db(value, 2000.0, 10.0, 100.0)
    assert snr == pytest.approx(expected_snr_db(1.0, 0.1, 2000.0, 100.0), abs=0.5)
    # twice the band holds twice the noise
    wide = measure.band_snr_db(value, 2000.0, 10.0, 200.0)
    assert snr - wide == pytest.approx(3.01, abs=0.5)
    # half the tone's amplitude is 6 dB
    half = measure.band_snr_db(tone_and_noise(0.5, 0.1), 2000.0, 10.0, 100.0)
    assert snr - half == pytest.approx(6.02, abs=0.3)


def test_snr_refuses_a_record_it_cannot_resolve():
    value = tone_and_noise(1.0, 0.1)
    with pytest.raises(MeasureError):
        measure.band_snr_db(value[:100], 2000.0, 10.0, 100.0)
    with pytest.raises(MeasureError):
        measure.band_snr_db(value, 2000.0, 150.0, 100.0)
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        measure.band_snr_db(garbled, 2000.0, 10.0, 100.0)


# channel equations

CARRIER = 2e6
OMEGA = 2 * np.pi * CARRIER


def node_ratios(integrating_f, resistor_ohm, rest_s, parasitics=(0.5e-12, 2e-12)):
    """v(fb) / v(sense) of the opened charge-amplifier loop at each parasitic."""
    feedback = 1j * OMEGA * integrating_f + 1 / resistor_ohm
    return {p: (feedback + rest_s + 1j * OMEGA * p) / feedback for p in parasitics}


def test_charge_amp_parameters_come_back_from_its_node():
    rest = -0.8e-6 + 1j * OMEGA * 0.79e-12
    found = ChargeAmp.from_node(node_ratios(0.49e-12, 2.1e6, rest), 180 * np.exp(-1j * np.radians(63)))
    assert found.integrating_f == pytest.approx(0.49e-12, rel=1e-9)
    assert found.resistor_ohm == pytest.approx(2.1e6, rel=1e-9)
    assert found.rest_s == pytest.approx(rest, rel=1e-9)
    # the loop closes through CI / Ctot: 0.5 / (0.5 + 0.79 + 2) of the OTA gain with R out of the way
    wide = ChargeAmp(0.5e-12, 1e15, 1j * OMEGA * 0.79e-12, 1000.0)
    assert abs(wide.loop_gain(2e-12)) == pytest.approx(1000 * 0.5 / 3.29, rel=1e-6)
    # 1 mV/fF for 0.5 V on 0.5 pF, less the loop error
    ideal = ChargeAmp(0.5e-12, 1e15, 0j, 1e12).gain(2e-12)
    assert ideal == pytest.approx(-1e-3, rel=1e-6)


def test_charge_amp_refuses_a_node_without_its_resistor():
    ratios = node_ratios(0.49e-12, 2.1e6, 0j)
    ratios[2e-12] = 2 * ratios[2e-12].real - ratios[2e-12]
    with pytest.raises(ValueError):
        ChargeAmp.from_node(ratios, 100.0)
    with pytest.raises(ValueError):
        ChargeAmp.from_node({2e-12: 7.0}, 100.0)


def summing_node(input_s, feedback_s, node_s, v_in, v_fb):
    return (input_s * v_in + feedback_s * v_fb) / (input_s + feedback_s + node_s)


def test_feedback_stage_ratios_come_back_from_two_runs():
    # 2.5k in, 25k with 140 fF back, 0.3 pF on the node
    input_s, feedback_s = 1 / 2.5e3, 1 / 25e3 + 1j * OMEGA * 140e-15
    node_s = 1j * OMEGA * 0.3e-12
    runs = [(v_in, summing_node(input_s, feedback_s, node_s, v_in, v_fb), v_fb)
            for v_in, v_fb in ((1e-4 + 2e-5j, 0.06 + 0.02j), (42.0 + 12j, -420 + 60j))]
    stage = FeedbackStage.from_node(runs, 180 * np.exp(-1j * np.radians(73)))
    assert stage.input_ratio == pytest.approx(input_s / feedback_s, rel=1e-9)
    assert stage.node_ratio == pytest.approx(node_s / feedback_s, rel=1e-9)
    assert stage.loop_gain == pytest.approx(stage.ota * feedback_s / (input_s + feedback_s + node_s), rel=1e-9)
    with pytest.raises(ValueError):
        FeedbackStage.from_node([runs[0], runs[0]], 180.0)
    with pytest.raises(ValueError):
        FeedbackStage.from_node(runs[:1], 180.0)


def test_lowpass_comes_back_from_one_point():
    filter_ = LowPass(0.998, 100e3, 0.7)
    found = LowPass.from_response(0.998, 20e3, filter_.response(20e3))
    assert found.corner_hz == pytest.approx(100e3, rel=1e-9)
    assert found.quality == pytest.approx(0.7, rel=1e-9)
    with pytest.raises(ValueError):
        LowPass.from_response(1.0, 20e3, 1.2 + 0.1j)


def ideal_stage(gain):
    """A stage of exactly `gain`: its ratio with a loop gain too large to matter."""
    return FeedbackStage(-gain, 0j, 1e15)


def simple_channel(lag_deg, commutation_s=0.0, charge_ota=1e12):
    """A channel whose pa_out is 10 mV/fF lagging by lag_deg, with an exact inverter."""
    charge_amp = ChargeAmp(0.5e-12, 1e15, 0j, charge_ota)
    post = ideal_stage(-10 * np.exp(-1j * np.radians(lag_deg)))
    return Channel(charge_amp, post, ideal_stage(-1.0 + 0j), commutation_s, LowPass(1.0, 100e3, 0.707))


@pytest.mark.parametrize("lag_deg", [0.0, 15.0, -15.0])
def test_square_wave_product_keeps_two_over_pi_cos_of_the_lag(lag_deg):
    channel = simple_channel(lag_deg)
    expected = 10 * 2 / np.pi * np.cos(np.radians(lag_deg))
    assert 1e3 * channel.demodulated_gain(2e-12) == pytest.approx(expected, rel=1e-9)
    assert bench.model_sensitivity(channel, 2e-12) == pytest.approx(expected, rel=3e-3)


def test_clock_delay_takes_back_carrier_lag():
    # 10 deg of lag at 2 MHz is 13.9 ns; a clock that late sees none of it
    channel = simple_channel(10.0, commutation_s=10 / 360 / 2e6)
    assert channel.carrier_lag_deg(2e-12) == pytest.approx(0.0, abs=1e-6)
    assert 1e3 * channel.demodulated_gain(2e-12) == pytest.approx(20 / np.pi, rel=1e-9)


@pytest.mark.parametrize("ota", [200 * np.exp(-1j * np.radians(65)), 120 * np.exp(-1j * np.radians(80))])
def test_halved_ota_gain_moves_the_sensitivity_as_the_loop_error_says(ota):
    # one OTA gain-bandwidth halved is half its gain at the carrier, far above its first pole
    full = simple_channel(0.0, charge_ota=ota)
    half = simple_channel(0.0, charge_ota=ota / 2)
    beta = 0.5 / (0.5 + 2.0)

    def in_phase(gain):
        loop = gain * beta
        return (loop / (1 + loop)).real

    expected = in_phase(ota / 2) / in_phase(ota)
    assert half.demodulated_gain(2e-12) / full.demodulated_gain(2e-12) == pytest.approx(expected, rel=1e-6)
    assert bench.model_sensitivity(half, 2e-12) / bench.model_sensitivity(full, 2e-12) == \
        pytest.approx(expected, rel=1e-3)
    # about 1% here, ten times the tolerance above, so a factor of 2 shows
    assert expected < 0.99


def test_rate_figures_follow_the_lowpass_phase():
    filter_ = LowPass(1.0, 100e3, 0.707)
    response = filter_.response(rate.RING_HZ)
    baseband = rate.Baseband(6e-3, filter_, 0.05)
    figures = rate.rate_figures(baseband)
    phase = np.angle(response)
    assert figures["rate_sens_mv_per_ff"] == pytest.approx(6 * abs(response) * np.cos(phase), rel=2e-3)
    assert figures["quadrature_leak_pct"] == pytest.approx(100 * abs(np.tan(phase)), rel=5e-3)
    # 10 fF full scale against 0.05 aF/rtHz, folded once by the rate demodulation, in 100 Hz
    signal = 10e-15 / np.sqrt(2) * np.cos(phase)
    noise = np.sqrt(2) * 0.05e-18 * np.sqrt(100)
    assert figures["snr_db"] == pytest.approx(20 * np.log10(signal / noise), abs=0.7)


# bench plumbing

def test_compose_drops_listed_cells_and_sets_parameters(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.param cpar=2p\n.include $ROOT/cells/bias.spice\n"
                    ".include $ROOT/cells/gyro_readout.spice\nR1 a 0 1\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    text = bench.compose(deck, header, "cells.spice", tmp_path, {"cpar": "0.5p"})
    lines = text.splitlines()
    assert lines[0] == "* tt"
    assert ".include cells.spice" in lines
    assert not any(line.endswith("bias.spice") for line in lines)
    assert f".include {(tmp_path / 'cells' / 'gyro_readout.spice').resolve()}" in lines
    assert lines[-2:] == [".param cpar=0.5p", ".end"]
    assert "title" not in lines


@pytest.mark.parametrize("log", [
    "Error: unknown subckt: xfoo\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n",
    "ngspice-45 done\nsimulation(s) aborted\n",
])
def test_failed_runs_are_recognised(log):
    assert bench.FAILED.search(log)


def test_a_clean_log_passes():
    assert not bench.FAILED.search("Note: No compatibility mode selected!\nngspice done\n")


def test_commutation_instant_of_known_buffer_delays():
    carrier = 2e6
    time = np.arange(0, 3 / carrier, 0.01e-9)
    clk = (np.sin(2 * np.pi * carrier * time) >= 0).astype(float)

    def drive(delay, inverted):
        high = np.sin(2 * np.pi * carrier * (time - delay)) >= 0
        return (~high if inverted else high).astype(float)

    # the in gate's drives at 0.8 and 1.0 ns after the clock, the in_inv gate's at 0.5 and 0.7 ns: 0.75 ns
    drives = [drive(0.8e-9, False), drive(1.0e-9, True), drive(0.5e-9, True), drive(0.7e-9, False)]
    instant = bench.commutation_instant(time, clk, drives, carrier)
    assert instant == pytest.approx(0.75e-9, abs=0.02e-9)
    swapped = bench.commutation_instant(time, clk, drives[::-1], carrier)
    assert swapped == pytest.approx(instant, abs=0.02e-9)
    later = bench.commutation_instant(time, clk, [drive(1.6e-9, False)] + drives[1:], carrier)
    assert later == pytest.approx(0.95e-9, abs=0.02e-9)
    with pytest.raises(MeasureError):
        bench.commutation_instant(time, clk, [np.zeros(time.size)] * 4, carrier)


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 2
    assert "not set" in capsys.readouterr().err


def test_a_failed_simulation_ends_the_bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = tmp_path / "broken.spice"
    deck.write_text("broken deck\nX1 a b nosuchcell\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.simulate("broken", str(deck), {}, ["out.txt"])


# rate spectrum plot input

LOG = "ci_pf = 0.49\nsens_mv_per_ff = 6.28\nlowpass_dc_gain = 0.9995\nlowpass_corner_khz = 100.4\n" \
      "lowpass_q = 0.697\nnoise_af_rthz = 0.0559\nsnr_db = 78.6\n"


def test_plot_reads_the_bench_figures(tmp_path):
    from model import plot
    path = tmp_path / "command.log"
    path.write_text(LOG)
    figures = readout_measure.read_figures(path, plot.NEEDED)
    assert figures["sens_mv_per_ff"] == 6.28
    assert figures["lowpass_q"] == 0.697


@pytest.mark.parametrize("text", [
    LOG.replace("noise_af_rthz = 0.0559\n", ""),
    LOG.replace("lowpass_q = 0.697", "lowpass_q = 0.6.97"),
    LOG.replace("snr_db = 78.6", "snr_db = nan"),
])
def test_plot_refuses_a_garbled_log(tmp_path, text):
    from model import plot
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        readout_measure.read_figures(path, plot.NEEDED)
    assert plot.main([str(path), str(tmp_path / "out.png")]) == 1
    assert plot.main([str(tmp_path / "missing.log"), str(tmp_path / "out.png")]) == 1
