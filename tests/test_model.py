from dataclasses import dataclass, replace

import numpy as np
import pytest

from model import bench, measure, noise, rate
from conftest import write_raw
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


# the model built from synthetic block bench files

SWEEP = np.logspace(2, np.log10(5e9), 387)
VS_FF = 0.5 * 1e-15


@dataclass(frozen=True)
class Blocks:
    """Known block parameters, from which the test writes each bench's files."""
    ci: float = 0.5e-12
    r: float = 2e6
    rest_c: float = 1.3e-12
    rest_g: float = -2e-6
    ca_gbw: float = 160e6
    ca_dc: float = 3000.0
    r1: float = 2.5e3
    r2: float = 25e3
    lead: float = 85e-15
    sum_c: float = 0.5e-12
    pa_gbw: float = 360e6
    pa_dc: float = 600.0
    rin: float = 5e3
    rfb: float = 5e3
    lead_inv: float = 0.3e-12
    sum_inv_c: float = 0.3e-12
    inv_gbw: float = 150e6
    inv_dc: float = 600.0
    lowpass: tuple = (0.9998, 100e3, 0.707)
    commutation: float = 0.9e-9

    def charge_ota(self, f):
        return one_pole(f, self.ca_gbw, self.ca_dc)

    def charge(self, f, parasitic):
        """Feedback admittance, loop gain and node ratio of the charge amplifier."""
        w = 2 * np.pi * f
        feedback = 1j * w * self.ci + 1 / self.r
        node = self.rest_g + 1j * w * (self.rest_c + parasitic)
        return feedback, self.charge_ota(f) * feedback / (feedback + node), (feedback + node) / feedback

    def stage(self, f, inverter=False):
        """Y1, Y2, Ys, OTA gain and loop gain of an inverting stage."""
        w = 2 * np.pi * f
        if inverter:
            y1, y2, ys, ota = 1 / self.rin, 1 / self.rfb + 1j * w * self.lead_inv, 1j * w * self.sum_inv_c, \
                one_pole(f, self.inv_gbw, self.inv_dc)
        else:
            y1, y2, ys, ota = 1 / self.r1, 1 / self.r2 + 1j * w * self.lead, 1j * w * self.sum_c, \
                one_pole(f, self.pa_gbw, self.pa_dc)
        return y1, y2, ys, ota, ota * y2 / (y1 + y2 + ys)


def one_pole(f, gbw, dc_gain):
    return dc_gain / (1 + 1j * f * dc_gain / gbw)


def write_wrdata(path, scale, *vectors):
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = []
    for vector in vectors:
        vector = np.broadcast_to(np.asarray(vector, dtype=complex), np.shape(scale))
        columns += [scale, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def write_loop(path, loop, ota):
    """A loop bench's file for loop gain T, the voltage injection reading 10% high."""
    t_voltage = 1.1 * loop
    t_current = (loop * (t_voltage + 2) + 1) / (t_voltage - loop)
    v_fb = 1 / (1 + t_voltage)
    write_wrdata(path, SWEEP, -t_voltage * v_fb, v_fb, loop * v_fb / ota, t_current / (1 + t_current))


def write_network(path, y1, y2, ys):
    """Two runs of a summing node, from the feedback side and from the input side."""
    vectors = []
    for v_in, v_fb in ((0.01 + 0.002j, 1.0), (1.0, -10.0 + 0.5j)):
        vectors += [v_in, (y1 * v_in + y2 * v_fb) / (y1 + y2 + ys), v_fb]
    write_wrdata(path, SWEEP, *vectors)


def write_gain_benches(root, blocks):
    folders = {}
    for parasitic, label in ((0.5e-12, "0.5p"), (2e-12, "2p")):
        folder = folders[f"charge_amp_loop_{label}"] = root / f"charge_amp_loop_{label}"
        _, loop, ratio = blocks.charge(SWEEP, parasitic)
        write_loop(folder / "loop.txt", loop, blocks.charge_ota(SWEEP))
        write_wrdata(folder / "node.txt", SWEEP, 1.0, ratio)
    folder = folders["post_amp_loop"] = root / "post_amp_loop"
    for prefix, inverter in (("", False), ("inverter_", True)):
        y1, y2, ys, ota, loop = blocks.stage(SWEEP, inverter)
        write_loop(folder / f"{prefix}loop.txt", loop, ota)
        write_network(folder / f"{prefix}network.txt", y1, y2, ys)
    folder = folders["baseband_noise"] = root / "baseband_noise"
    lowpass = LowPass(*blocks.lowpass)
    write_wrdata(folder / "baseband_gain.txt", np.array([20e3]), lowpass.response(20e3))
    write_wrdata(folder / "baseband_dc.txt", np.array([100.0]), lowpass.response(100.0))
    write_clock(folder / "clock.txt", blocks.commutation)
    return folders


def write_clock(path, delay, carrier=2e6, edge=0.2e-9):
    """Six periods of the clock and of four gate drives, all with linear edges centred on their delay."""
    time = np.arange(0, 6 / carrier, 0.05e-9)

    def square(shift, inverted=False):
        phase = np.mod(time - shift + edge / 2, 1 / carrier)
        high = np.interp(phase, [0, edge, 0.5 / carrier, 0.5 / carrier + edge, 1 / carrier], [0, 1, 1, 0, 0])
        return 1.2 * (1 - high if inverted else high)

    path.parent.mkdir(parents=True, exist_ok=True)
    vectors = [square(0.5e-9), square(delay), square(delay, True), square(delay, True), square(delay)]
    np.savetxt(path, np.column_stack([c for vector in vectors for c in (time, vector)]))


def hand_gains(blocks, f=2e6, parasitic=2e-12):
    """pa_out and pa_inv per fF: 0.5 V on CI with R across it, the ratios and each loop's error."""
    feedback, loop, _ = blocks.charge(f, parasitic)
    charge = -2j * np.pi * f * VS_FF / feedback * loop / (1 + loop)
    stages = []
    for inverter in (False, True):
        y1, y2, _, _, loop = blocks.stage(f, inverter)
        stages.append(-y1 / y2 * loop / (1 + loop))
    direct = charge * stages[0]
    return direct, direct * stages[1]


def hand_sensitivity(blocks, parasitic=2e-12):
    """mV/fF: 2/pi of the half difference, in phase with the commutation instant, through the low-pass."""
    direct, inverted = hand_gains(blocks, parasitic=parasitic)
    turn = np.exp(2j * np.pi * 2e6 * blocks.commutation)
    return 1e3 * blocks.lowpass[0] * 2 / np.pi * np.real((direct - inverted) / 2 * turn)


@pytest.mark.parametrize("change", [
    {}, {"ci": 0.45e-12}, {"r1": 5e3}, {"ca_gbw": 80e6}, {"pa_gbw": 180e6},
    {"rfb": 4.9e3}, {"commutation": 20e-9}, {"rest_c": 2.6e-12},
], ids=["nominal", "ci", "ratio", "charge_gbw", "post_gbw", "inverter_ratio", "late_clock", "node"])
def test_model_from_bench_files_gives_back_the_hand_sensitivity(tmp_path, change):
    blocks = replace(Blocks(), **change)
    channel = bench.build(bench.gain_blocks(write_gain_benches(tmp_path, blocks)))
    expected = hand_sensitivity(blocks)
    assert 1e3 * channel.demodulated_gain(2e-12) == pytest.approx(expected, rel=1e-4)
    assert bench.model_sensitivity(channel, 2e-12) == pytest.approx(expected, rel=2e-3)
    assert channel.charge_amp.integrating_f == pytest.approx(blocks.ci, rel=1e-4)
    assert channel.charge_amp.resistor_ohm == pytest.approx(blocks.r, rel=1e-3)
    assert abs(channel.post_amp.ideal) == pytest.approx(blocks.r2 / blocks.r1, rel=1e-3)


def test_hand_sensitivity_is_the_plain_product_with_ideal_blocks():
    # 0.5 V / 0.5 pF x 10 x 2/pi, less 1.6% for the R CI lead, with every loop gain huge
    ideal = replace(Blocks(), ca_gbw=1e15, pa_gbw=1e15, inv_gbw=1e15, ca_dc=1e12, pa_dc=1e12, inv_dc=1e12,
                    lead=0.0, lead_inv=0.0, commutation=0.0, lowpass=(1.0, 100e3, 0.707))
    lead = np.cos(np.arctan(1 / (2 * np.pi * 2e6 * 2e6 * 0.5e-12)))
    assert hand_sensitivity(ideal) == pytest.approx(1e3 * 1e-3 * 10 * 2 / np.pi * lead ** 2, rel=1e-6)
    assert 5.0 < hand_sensitivity(Blocks()) < 6.3


def write_carrier(folder, gains, name="carrier.txt"):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / name, np.array([2e6]), *gains)


def test_model_never_reads_the_channels_carrier_gains(tmp_path):
    blocks = Blocks()
    folders = write_gain_benches(tmp_path, blocks)
    # carrier gains of another channel (CI 0.4 pF, ratio 12) beside every block bench
    direct, inverted = hand_gains(replace(blocks, ci=0.4e-12, r1=25e3 / 12))
    wrong = (direct / -12, direct, inverted)
    folders["carrier"] = tmp_path / "carrier"
    for folder in folders.values():
        for name in ("carrier.txt", "carrier_low.txt"):
            write_carrier(folder, wrong, name)
    parameters = bench.gain_blocks(folders)
    assert not any("carrier" in name for name in parameters)
    channel = bench.build(parameters)
    assert 1e3 * channel.demodulated_gain(2e-12) == pytest.approx(hand_sensitivity(blocks), rel=1e-4)
    wrong_sensitivity = 1e3 * blocks.lowpass[0] * np.real(
        (direct - inverted) * np.exp(2j * np.pi * 2e6 * blocks.commutation)) / np.pi
    assert abs(1e3 * channel.demodulated_gain(2e-12) / wrong_sensitivity - 1) > 0.1


@pytest.mark.parametrize("missing", ["charge_amp_loop_0.5p/node.txt", "post_amp_loop/inverter_network.txt",
                                     "baseband_noise/clock.txt"])
def test_model_refuses_a_missing_block_bench_file(tmp_path, missing):
    folders = write_gain_benches(tmp_path, Blocks())
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        bench.gain_blocks(folders)


def test_model_refuses_a_garbled_block_bench_file(tmp_path):
    folders = write_gain_benches(tmp_path, Blocks())
    path = tmp_path / "post_amp_loop" / "loop.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bench.gain_blocks(folders)


# noise and offset carried from each block

def ideal_stages(frequency, inverter_gain=-0.9, ci=0.5e-12):
    """A chain of exact stages: CI alone on a virtual ground, gain -10, and a copy of the given gain."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    charge = tuple(ChargeAmp(ci, 1e15, 0j, 1e12, f) for f in frequency)
    return noise.Stages(frequency, charge, tuple(ideal_stage(-10.0) for _ in frequency),
                        tuple(ideal_stage(inverter_gain) for _ in frequency))


HARMONICS = 2e6 * np.arange(1, 100, 2)
ODD = np.arange(1, 100, 2)


def fold(power, last):
    return np.sum(np.where(ODD <= last, 8 / (np.pi * ODD) ** 2, 0.0) * power)


def test_noise_folds_each_node_with_the_commutators_weights():
    harmonics, ring = ideal_stages(HARMONICS), ideal_stages([20e3])
    post_density, inverter_density = 3e-7 / ODD ** 2, 1e-9 * np.ones(ODD.size)
    blocks = {"post_amp": (noise.POST_OUT, {"post_ota": (post_density, 2e-8)}),
              "inverter": (noise.INVERTER_OUT, {"inverting_copy": (inverter_density, 4e-8)})}
    gain = 10e-3
    found = noise.demodulated_noise(harmonics, ring, 2e-12, gain, 2e6, blocks, {"lowpass_resistors": 6e-8})
    # pa_out chopped with (1 + 0.9)/2 and passed with (1 - 0.9)/2, pa_inv with 1/2 both ways
    to_af = 1e3 / (2 / np.pi * gain)
    assert found["harmonics_summed"] == 15
    chopped = to_af * np.sqrt(fold((0.95 * post_density) ** 2 + (0.5 * inverter_density) ** 2, 15))
    straight = to_af * np.hypot(0.05 * 2e-8, 0.5 * 4e-8)
    assert found["parts"]["chopped"] == pytest.approx(chopped, rel=1e-9)
    assert found["parts"]["straight"] == pytest.approx(straight, rel=1e-9)
    assert found["parts"]["baseband"] == pytest.approx(to_af * 6e-8, rel=1e-9)
    assert found["noise"] == pytest.approx(np.sqrt(chopped ** 2 + straight ** 2 + (to_af * 6e-8) ** 2), rel=1e-9)
    assert found["groups"]["post_ota"] == pytest.approx(
        to_af * np.sqrt(fold((0.95 * post_density) ** 2, 15) + (0.05 * 2e-8) ** 2), rel=1e-9)
    assert found["blocks"]["inverter"] == pytest.approx(
        to_af * np.sqrt(fold((0.5 * inverter_density) ** 2, 15) + (0.5 * 4e-8) ** 2), rel=1e-9)
    # with the copy's gain error on the other side, pa_out's share of the half sum turns its sign
    other = noise.demodulated_noise(harmonics, ideal_stages([20e3], -1.1), 2e-12, gain, 2e6, blocks, {})
    assert other["parts"]["straight"] == pytest.approx(to_af * np.hypot(-0.05 * 2e-8, 0.5 * 4e-8), rel=1e-9)
    assert noise.demodulated_noise(harmonics, ring, 2e-12, gain / 2, 2e6, blocks, {})["parts"]["chopped"] == \
        pytest.approx(2 * chopped, rel=1e-9)


def test_noise_of_a_current_into_sense_goes_through_the_charge_amplifier():
    harmonics, ring = ideal_stages(HARMONICS), ideal_stages([20e3])
    current = 2e-15
    found = noise.demodulated_noise(harmonics, ring, 2e-12, 10e-3, 2e6,
                                    {"charge_amp": (noise.SENSE, {"r_chain": (np.full(ODD.size, current), 0.0)})},
                                    {})
    # 1 / (w CI) to ca_out, 10 to pa_out, 0.95 into the half difference
    density = current * 10 * 0.95 / (2 * np.pi * HARMONICS * 0.5e-12)
    assert found["harmonics_summed"] == 15
    assert found["parts"]["chopped"] == pytest.approx(1e3 / (2 / np.pi * 10e-3) * np.sqrt(fold(density ** 2, 15)),
                                                      rel=1e-6)
    # half the CI doubles what the current makes at ca_out
    half = noise.demodulated_noise(ideal_stages(HARMONICS, ci=0.25e-12), ideal_stages([20e3], ci=0.25e-12),
                                   2e-12, 10e-3, 2e6,
                                   {"charge_amp": (noise.SENSE, {"r_chain": (np.full(ODD.size, current), 0.0)})},
                                   {})
    assert half["parts"]["chopped"] == pytest.approx(2 * found["parts"]["chopped"], rel=1e-6)


def test_noise_refuses_densities_off_the_harmonics():
    harmonics, ring = ideal_stages(HARMONICS), ideal_stages([20e3])
    with pytest.raises(MeasureError):
        noise.demodulated_noise(harmonics, ring, 2e-12, 10e-3, 2e6,
                                {"post_amp": (noise.POST_OUT, {"post_ota": (np.ones(10), 0.0)})}, {})
    with pytest.raises(MeasureError):
        noise.demodulated_noise(harmonics, ring, 2e-12, 10e-3, 2e6, {}, {})
    with pytest.raises(ValueError):
        noise.demodulated_noise(harmonics, ring, 2e-12, 10e-3, 2e6,
                                {"post_amp": ("ca_out", {"post_ota": (1 / ODD ** 2, 0.0)})}, {})


def test_ota_offset_and_the_half_sum_follow_the_inverting_copy():
    # an inverter of equal resistors on an OTA of gain 600 and offset -57 uV, behind 21 mV at pa_out
    ota, offset, post_out = 600.0, -57e-6, 21e-3
    inverter = FeedbackStage(1.0 + 0j, 0j, ota)
    output = ((-1.0 * post_out + 2 * offset) * inverter.loop_gain / (1 + inverter.loop_gain)).real
    node = offset - output / ota
    assert noise.ota_offset(node, output, ota) == pytest.approx(offset, rel=1e-9)
    post_amp = FeedbackStage(10.0 + 0j, 0j, 1e15)
    parts = noise.output_offset(post_amp, inverter, -2.1e-3, 0.0, offset, -0.2e-3, 0.5e-3, -0.17e-3, 0.9998)
    # the copy's gain error lets through 1/T of pa_out, its offset arrives once
    assert parts["leak"] + parts["inverter"] == pytest.approx(0.9998 * (post_out + output) / 2, rel=1e-9)
    assert parts["leak"] == pytest.approx(0.9998 * post_out / (1 + 300) / 2, rel=1e-9)
    assert parts["inverter"] == pytest.approx(0.9998 * offset * 300 / 301, rel=1e-9)
    assert (parts["injection"], parts["clock"], parts["follower"]) == \
        pytest.approx((0.9998 * -0.2e-3, 0.9998 * 0.5e-3, -0.17e-3), rel=1e-12)
    # the gain stage's own offset reaches pa_out 11 times, with the charge amplifier's 10 times
    alone = noise.output_offset(post_amp, inverter, 0.0, 0.1e-3, 0.0, 0.0, 0.0, 0.0, 1.0)
    assert alone["leak"] == pytest.approx(1.1e-3 / 301 / 2, rel=1e-6)


def test_clock_coupling_rectifies_as_a_square_wave_against_the_commutator():
    harmonics = ideal_stages(HARMONICS, inverter_gain=-1.0)
    coupling = 2j * np.pi * HARMONICS * 0.05e-15
    clock = 2 * 1.2 / (np.pi * ODD)
    # 20 C / CI of each clock harmonic in the half difference, 1 / (pi k) of it kept
    expected = np.sum(20 * 0.05e-15 / 0.5e-12 * clock / (np.pi * ODD))
    assert noise.clock_offset(harmonics, 2e-12, coupling, clock, 0.0, 2e6) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(5 * 1.2 * 0.1e-3 * (1 - 0.0041), rel=2e-3)
    # a quarter period late the square waves are in quadrature, half a period late the sign turns
    assert abs(noise.clock_offset(harmonics, 2e-12, coupling, clock, 125e-9, 2e6)) < 1e-6 * expected
    assert noise.clock_offset(harmonics, 2e-12, coupling, clock, 250e-9, 2e6) == pytest.approx(-expected, rel=1e-6)


def hand_stages(blocks, f, parasitic=2e-12):
    """Transimpedance from sense to ca_out, and the gains of both inverting stages, at f."""
    feedback, loop, _ = blocks.charge(f, parasitic)
    gains = []
    for inverter in (False, True):
        y1, y2, _, _, stage_loop = blocks.stage(f, inverter)
        gains.append(-y1 / y2 * stage_loop / (1 + stage_loop))
    return -1 / feedback * loop / (1 + loop), gains[0], gains[1]


def write_noise_benches(root, blocks, levels):
    """Files of the three noise block benches: a flat current into sense, a falling
    density at pa_out, a flat one at pa_inv, and the held low-pass."""
    folders = write_gain_benches(root, blocks)
    ring = np.array([20e3])
    transimpedance = 1.01 * hand_stages(blocks, HARMONICS)[0]
    ring_transimpedance = 1.01 * hand_stages(blocks, ring)[0]
    folder = folders["charge_amp_noise"] = root / "charge_amp_noise"
    write_wrdata(folder / "ca_transimpedance.txt", HARMONICS, transimpedance)
    write_wrdata(folder / "ca_transimpedance_ring.txt", ring, ring_transimpedance)
    write_wrdata(folder / "ca_clock.txt", HARMONICS, transimpedance * 2j * np.pi * HARMONICS * 0.05e-15)
    write_raw(folder / "ca_noise.raw", HARMONICS, {
        "onoise_n.xdut.xm1a.nsg13_lv_pmos": 3e-15 * np.abs(transimpedance),
        "onoise_n.xpost.xmneg.nsg13_lv_pmos": 1e-6, "onoise_rvcm": 1e-15 * np.abs(transimpedance)})
    write_raw(folder / "ca_noise_ring.raw", ring, {
        "onoise_n.xdut.xm1a.nsg13_lv_pmos": 5e-15 * np.abs(ring_transimpedance), "onoise_rvcm": 1e-12})
    (folder / "run.log").write_text(f"ca_offset_mv = {1e3 * levels['charge']}\nca_input_offset_mv = -2.0\n")

    folder = folders["post_amp_noise"] = root / "post_amp_noise"
    folder.mkdir()
    write_raw(folder / "pa_noise.raw", HARMONICS, {"onoise_r.xdut.xr1.nr1": 8e-8 / ODD,
                                                   "onoise_n.xdut.xmpos_inv.nsg13_lv_pmos": 1e-6})
    write_raw(folder / "pa_noise_ring.raw", ring, {"onoise_r.xdut.xr1.nr1": 1e-7})
    write_raw(folder / "inv_noise.raw", HARMONICS, {"onoise_n.xdut.xmpos_inv.nsg13_lv_pmos": 2e-9,
                                                    "onoise_r.xdut.xr1.nr1": 1e-6})
    write_raw(folder / "inv_noise_ring.raw", ring, {"onoise_n.xdut.xmpos_inv.nsg13_lv_pmos": 4e-8})
    (folder / "run.log").write_text("".join(f"{name} = {1e3 * levels[key]}\n" for name, key in (
        ("pa_offset_mv", "post_node"), ("inv_offset_mv", "inverter_node"),
        ("pa_out_mv", "post_out"), ("pa_inv_mv", "inverter_out"))))

    folder = folders["baseband_noise"]
    write_raw(folder / "baseband_noise_high.raw", ring, {"onoise_r.xfilter_bb.xr1a.nr1": 5e-8})
    write_raw(folder / "baseband_noise_low.raw", ring, {"onoise_r.xfilter_bb.xr1a.nr1": 7e-8})
    time = np.arange(0, 3e-6, 0.1e-9)
    spikes = 4e-3 * (np.mod(time, 0.25e-6) < 5e-9)
    dm_out = 0.45 + levels["injection"] - 4e-3 * 5e-9 / 0.25e-6 + spikes
    np.savetxt(folder / "injection.txt", np.column_stack([c for vector in (dm_out, np.full(time.size, 0.45),
                                                                            np.full(time.size, 2e6))
                                                          for c in (time, vector)]))
    (folder / "run.log").write_text("lowpass_offset_mv = -0.17\n")
    return folders


def dc_levels(blocks, charge=-2.5e-3, post_offset=-0.4e-3, inverter_offset=-60e-6):
    """Summing nodes and outputs of both stages at DC from known OTA offsets, as the op would read them."""
    levels = {"charge": charge, "injection": -0.2e-3}
    v_in = charge
    for name, inverter, offset in (("post", False, post_offset), ("inverter", True, inverter_offset)):
        y1, y2, _, ota, loop = blocks.stage(bench.DC_HZ, inverter)
        ratio = (y1 / y2).real
        out = ((-ratio * v_in + (1 + ratio) * offset) * loop / (1 + loop)).real
        levels[f"{name}_out"], levels[f"{name}_node"] = out, offset - out / ota.real
        v_in = out
    return levels


def test_noise_and_offset_from_block_bench_files(tmp_path):
    blocks = Blocks()
    levels = dc_levels(blocks)
    folders = write_noise_benches(tmp_path, blocks, levels)
    parameters = bench.gain_blocks(folders)
    own = bench.noise_blocks(folders)
    channel = bench.build(parameters)

    # the current into sense comes back through the bench's own transimpedance
    assert set(own["charge_amp_noise"]) == {"input_pair", "sources"}
    assert np.allclose(own["charge_amp_noise"]["input_pair"][0], 3e-15, rtol=1e-9)
    assert own["charge_amp_noise"]["input_pair"][1] == pytest.approx(5e-15, rel=1e-9)
    assert set(own["post_amp_noise"]) == {"post_resistors"} and set(own["inverter_noise"]) == {"inverting_copy"}
    assert np.allclose(own["clock_coupling"], 2j * np.pi * HARMONICS * 0.05e-15, rtol=1e-9)
    assert own["injection_v"] == pytest.approx(-0.2e-3, abs=2e-6)

    found, harmonics = bench.model_noise(channel, parameters, own)
    transimpedance, post_gain, inverter_gain = hand_stages(blocks, HARMONICS)
    chopped = (np.abs(transimpedance * post_gain * (1 - inverter_gain) / 2) ** 2 * (3e-15 ** 2 + 1e-15 ** 2)
               + np.abs((1 - inverter_gain) / 2 * 8e-8 / ODD) ** 2 + (2e-9 / 2) ** 2)
    _, last = readout_measure.demodulated_density(HARMONICS, np.sqrt(chopped), 2e6)
    ring_z, ring_post, ring_inverter = (value[0] for value in hand_stages(blocks, np.array([20e3])))
    straight = (abs(ring_z * ring_post * (1 + ring_inverter) / 2) ** 2 * 5e-15 ** 2
                + abs((1 + ring_inverter) / 2 * 1e-7) ** 2 + (4e-8 / 2) ** 2)
    baseband = (5e-8 ** 2 + 7e-8 ** 2) / 2 / abs(LowPass(*blocks.lowpass).response(20e3)) ** 2
    direct, inverted = hand_gains(blocks)
    to_af = 1e3 / (2 / np.pi * abs(direct - inverted) / 2)
    assert found["harmonics_summed"] == last
    assert found["parts"]["chopped"] == pytest.approx(to_af * np.sqrt(fold(chopped, last)), rel=1e-3)
    assert found["parts"]["straight"] == pytest.approx(to_af * np.sqrt(straight), rel=1e-3)
    assert found["parts"]["baseband"] == pytest.approx(to_af * np.sqrt(baseband), rel=1e-4)

    # the half sum from each OTA's offset is what the two outputs make at DC
    parts, offsets = bench.model_offset(channel, parameters, own, harmonics)
    lowpass = abs(LowPass(*blocks.lowpass).response(100.0))
    assert offsets["inv_ota_offset_v"] == pytest.approx(-60e-6, rel=1e-6)
    assert offsets["pa_ota_offset_v"] == pytest.approx(-0.4e-3, rel=1e-6)
    assert parts["leak"] + parts["inverter"] == pytest.approx(
        lowpass * (levels["post_out"] + levels["inverter_out"]) / 2, rel=1e-3)
    assert parts["follower"] == pytest.approx(-0.17e-3, rel=1e-9)
    clock = 2 * 1.2 / (np.pi * ODD) * np.exp(-2j * np.pi * HARMONICS * 0.5e-9)
    turn = np.exp(2j * np.pi * HARMONICS * channel.commutation_s)
    expected = lowpass * np.sum(np.real(transimpedance * post_gain * 2j * np.pi * HARMONICS * 0.05e-15 * clock
                                        * (1 - inverter_gain) * turn) / (np.pi * ODD))
    assert parts["clock"] == pytest.approx(expected, rel=2e-3)


def test_noise_blocks_refuse_a_noise_run_off_the_harmonics(tmp_path):
    folders = write_noise_benches(tmp_path, Blocks(), dc_levels(Blocks()))
    write_raw(folders["post_amp_noise"] / "inv_noise.raw", HARMONICS[:-1],
              {"onoise_n.xdut.xmpos_inv.nsg13_lv_pmos": 2e-9})
    with pytest.raises(MeasureError):
        bench.noise_blocks(folders)


def test_noise_blocks_refuse_a_missing_offset(tmp_path):
    folders = write_noise_benches(tmp_path, Blocks(), dc_levels(Blocks()))
    (folders["baseband_noise"] / "run.log").write_text("lowpass_offset_mv = \n")
    with pytest.raises(MeasureError):
        bench.noise_blocks(folders)
