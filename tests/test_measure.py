import numpy as np
import pytest
from scipy.optimize import brentq

from readout import measure


def two_pole(freq, dc_gain=1000.0, pole1=1e3, pole2=30e6):
    s = 1j * freq
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def injections(freq, output_ohm=1e3, load_ohm=5e3):
    """Voltages and current of both injections around a driver with output
    resistance; returns them with the true loop gain."""
    a_beta = two_pole(freq) * 0.5
    ratio = output_ohm / load_ohm
    # voltage injection: v_fb = v_out + 1, v_out = -a_beta v_fb - ratio v_fb
    v_fb = 1 / (1 + a_beta + ratio)
    v_out = v_fb - 1
    # current injection of 1 A into fb with the source shorted
    node = 1 / ((1 + a_beta) / output_ohm + 1 / load_ohm)
    i_inj = node * (1 + a_beta) / output_ohm
    return v_out, v_fb, i_inj, a_beta / (1 + ratio)


def test_double_injection_recovers_loop_gain_with_output_resistance():
    freq = np.logspace(3, 9, 301)
    v_out, v_fb, i_inj, true = injections(freq)
    assert np.allclose(measure.loop_gain(v_out, v_fb, i_inj), true, rtol=1e-9)
    # voltage injection alone reads high because of the output resistance
    assert not np.allclose(-v_out / v_fb, true, rtol=0.1)


def test_phase_margin_of_two_pole_loop_matches_hand_value():
    freq = np.logspace(2, 8, 601)
    loop = lambda f: two_pole(f, pole2=600e3) * 0.5
    margin, crossover = measure.phase_margin(freq, loop(freq))
    # |T| = 1 solved exactly, then the phase of both poles there
    expected_crossover = brentq(lambda f: abs(loop(f)) - 1, 1e4, 1e7)
    expected = 180 - np.degrees(np.arctan(expected_crossover / 1e3) + np.arctan(expected_crossover / 600e3))
    assert crossover == pytest.approx(expected_crossover, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 45 < margin < 60


def test_ota_gain_removes_the_injection_through_output_resistance():
    freq = np.logspace(3, 9, 301)
    v_out, v_fb, i_inj, true = injections(freq)
    v_diff = 0.5 * v_fb
    ota = measure.ota_gain(measure.loop_gain(v_out, v_fb, i_inj), v_fb, v_diff)
    # the loaded OTA: A (Z / (Z + Ro)) with Z = 5k and Ro = 1k
    assert np.allclose(ota, two_pole(freq) * 5 / 6, rtol=1e-9)


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(3, 9, 101)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -two_pole(freq))


def test_phase_margin_needs_a_crossover():
    freq = np.logspace(3, 5, 51)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, two_pole(freq))


def test_unity_gain_frequency_of_integrator():
    freq = np.logspace(5, 10, 251)
    assert measure.unity_gain_frequency(freq, 160e6 / (1j * freq)) == pytest.approx(160e6, rel=1e-6)


def test_dc_gain_of_one_pole():
    freq = np.logspace(1, 9, 401)
    gain = 520.0 / (1 + 1j * freq / 700e3)
    assert measure.dc_gain(freq, gain) == pytest.approx(520.0, rel=1e-4)
    assert measure.dc_gain(freq, -gain) == pytest.approx(520.0, rel=1e-4)


@pytest.mark.parametrize("pole", [20e3, 300e3])
def test_dc_gain_refuses_a_sweep_that_starts_on_the_slope(pole):
    # a pole at twice the start reads 11% low, and one at 30 times the start
    # still moves 5% over the first decade
    freq = np.logspace(4, 9, 251)
    with pytest.raises(measure.MeasureError, match="start lower"):
        measure.dc_gain(freq, 520.0 / (1 + 1j * freq / pole))


def test_dc_gain_refuses_a_step_inside_the_first_decade():
    # flat at both ends, but 0.7 dB lower above 30 kHz, as the charge
    # amplifier's OTA is between 10 and 100 kHz
    freq = np.logspace(4, 9, 251)
    gain = 520.0 * (1 + 1j * freq / 32.5e3) / (1 + 1j * freq / 30e3) / (1 + 1j * freq / 700e3)
    with pytest.raises(measure.MeasureError):
        measure.dc_gain(freq, gain)


@pytest.mark.parametrize("freq", [np.array([1e3, 2e3, 5e3]), np.array([1e3, 1e4, 1e4, 1e5])])
def test_dc_gain_needs_a_rising_decade(freq):
    with pytest.raises(measure.MeasureError):
        measure.dc_gain(freq, np.full(freq.shape, 100.0))


def test_window_mean_on_uneven_steps():
    time = np.array([0, 1, 1.5, 4, 10.0])
    value = 2 * time + 1
    assert measure.window_mean(time, value, 2.0, 6.0) == pytest.approx(9.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, value, 5.0, 11.0)


def staircase(levels, dwell=25e-6, ramp=0.1e-6, step=5e-9, slope=6.37e-3, offset=0.45):
    """Staircase of delta with a settling level first, and an output that
    follows it with a small 4 MHz ripple."""
    times, deltas = [0.0], [levels[0]]
    for index, level in enumerate(levels):
        start = index * dwell
        if index:
            times.append(start + ramp)
            deltas.append(level)
        times.append(start + dwell)
        deltas.append(level)
    time = np.arange(0, times[-1], step)
    delta = np.interp(time, times, deltas)
    out = offset + slope * delta + 1e-4 * np.sin(2 * np.pi * 4e6 * time)
    return time, delta, out


def test_level_means_in_order_after_settling_run():
    time, delta, out = staircase([0, -10, -5, 0, 5, 10])
    levels, means = measure.level_means(time, delta, out, 5e-6)
    assert list(levels) == [-10, -5, 0, 5, 10]
    assert np.allclose(means, 0.45 + 6.37e-3 * levels, atol=2e-6)


def test_transfer_fit_slope_sign_and_nonlinearity():
    levels = np.array([-10, -5, 0, 5, 10.0])
    out = 0.45 + 6.37e-3 * levels
    slope, nonlinearity = measure.transfer_fit(levels, out, 10)
    assert slope == pytest.approx(6.37e-3)
    assert nonlinearity == pytest.approx(0, abs=1e-9)
    # an inverted channel keeps its sign
    assert measure.transfer_fit(levels, 0.45 - 6.37e-3 * levels, 10)[0] == pytest.approx(-6.37e-3)
    # compression of the top level by 0.637 mV: residuals of a line fit to
    # [0,0,0,0,-d] are known in closed form
    bent = out.copy()
    bent[-1] -= 0.637e-3
    slope, nonlinearity = measure.transfer_fit(levels, bent, 10)
    fit = np.polyfit(levels, np.array([0, 0, 0, 0, -0.637e-3]), 1)
    worst = np.max(np.abs(np.array([0, 0, 0, 0, -0.637e-3]) - np.polyval(fit, levels)))
    assert nonlinearity == pytest.approx(100 * worst / (abs(slope) * 10), rel=1e-9)
    assert 0.3 < nonlinearity < 0.5


def test_transfer_fit_needs_three_levels():
    with pytest.raises(measure.MeasureError):
        measure.transfer_fit([-10, 10, 10], [0.4, 0.5, 0.5], 10)


def test_tone_amplitude_ignores_dc_and_carrier_ripple():
    time = np.sort(np.concatenate((np.linspace(0, 125e-6, 30001), np.random.default_rng(1).uniform(0, 125e-6, 5000))))
    value = 0.45 + 63.7e-3 * np.sin(2 * np.pi * 20e3 * (time - 25e-6) + 0.3) + 5e-3 * np.sin(2 * np.pi * 4e6 * time)
    assert measure.tone_amplitude(time, value, 20e3, 25e-6, 2) == pytest.approx(63.7e-3, rel=1e-3)


@pytest.mark.parametrize("lag_deg", [16.6, -16.6])
def test_tone_phasor_gives_a_lag_as_a_negative_angle(lag_deg):
    time = np.linspace(0, 125e-6, 25001)
    lag = np.radians(lag_deg)
    value = 0.45 + 60e-3 * np.sin(2 * np.pi * 20e3 * (time - 25e-6) - lag)
    tone = measure.tone_phasor(time, value, 20e3, 25e-6, 2)
    assert abs(tone) == pytest.approx(60e-3, rel=1e-3)
    assert np.degrees(np.angle(tone)) == pytest.approx(-lag_deg, abs=0.05)


def test_tone_amplitude_refuses_short_run():
    time = np.linspace(0, 60e-6, 1000)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(time), 20e3, 25e-6, 2)


def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-6, 100001)
    tau = 0.5e-6
    value = 10e-6 * (1 - np.exp(-time / tau))
    assert measure.settle_time(time, value, 10e-6, 0.02) == pytest.approx(tau * np.log(50), rel=1e-3)


def test_settle_time_counts_the_last_excursion():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where((time > 3e-6) & (time < 4e-6), 1.5, 1.0)
    assert measure.settle_time(time, value, 1.0, 0.02) == pytest.approx(4e-6, abs=2e-9)


def test_settle_time_fails_when_run_ends_outside_band():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.linspace(0, 1, 101), 2.0, 0.02)


def test_change_pct_is_a_size_in_both_orders():
    assert measure.change_pct(6.0, 5.7) == pytest.approx(5.0)
    assert measure.change_pct(5.7, 6.0) == pytest.approx(100 * 0.3 / 5.7)
    assert measure.change_pct(6.0, 6.12) == pytest.approx(2.0)


def test_read_wrdata_real_and_complex(tmp_path):
    path = tmp_path / "real.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    scale, (first, second) = measure.read_wrdata(path, 2)
    assert list(scale) == [0, 1] and list(first) == [1, 3] and list(second) == [2, 4]
    path = tmp_path / "complex.txt"
    path.write_text("1e3 1 2 1e3 3 -4\n")
    _, (first, second) = measure.read_wrdata(path, 2)
    assert first[0] == 1 + 2j and second[0] == 3 - 4j


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1 x 2\n", "0 nan 0 2\n", "0 1 5 2\n"])
def test_read_wrdata_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_read_wrdata_refuses_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


# folding of the carrier's odd harmonics

def odd_harmonics(count, carrier=2e6):
    return carrier * np.arange(1, 2 * count, 2)


def test_demodulated_density_of_flat_spectrum_is_the_carrier_density():
    # flat to 2001 fc, then gone: sum of 8/(pi^2 k^2) over odd k is 1 (pi^2/8 in power)
    frequency = odd_harmonics(1002)
    density = np.where(frequency < 2002 * 2e6, 3e-7, 1e-9)
    folded, last = measure.demodulated_density(frequency, density, 2e6)
    assert last == 2003
    assert folded == pytest.approx(3e-7, rel=2e-4)


def test_demodulated_density_of_falling_spectrum_stops_at_least_harmonic():
    # S(k) = S(1) / k^2 has fallen 20 dB by k = 11, but the sum runs to k = 15
    frequency = odd_harmonics(50)
    k = frequency / 2e6
    folded, last = measure.demodulated_density(frequency, 1e-7 / k, 2e6)
    assert last == 15
    expected = np.sqrt(np.sum(8 / (np.pi * k[:8]) ** 2 * (1e-7 / k[:8]) ** 2))
    assert folded == pytest.approx(expected, rel=1e-12)
    # and the whole series: 8/pi^2 * pi^4/96 = pi^2/12 in power
    assert folded == pytest.approx(1e-7 * np.pi / np.sqrt(12), rel=1e-4)


def test_demodulated_density_runs_until_the_spectrum_has_fallen():
    frequency = odd_harmonics(50)
    k = frequency / 2e6
    density = np.where(k < 31, 2e-7, 1e-8)
    folded, last = measure.demodulated_density(frequency, density, 2e6)
    assert last == 31
    summed = np.sum(8 / (np.pi * k[:15]) ** 2) * 4e-14 + 8 / (np.pi * 31) ** 2 * 1e-16
    assert folded == pytest.approx(np.sqrt(summed), rel=1e-12)


@pytest.mark.parametrize("frequency, density", [
    (np.arange(1, 51) * 2e6, np.full(50, 1e-7)),                           # every harmonic, not odd ones
    (odd_harmonics(50), np.full(50, 1e-7)),                                # never falls 20 dB
    (odd_harmonics(50), np.full(49, 1e-7)),                                # lengths differ
    (odd_harmonics(50), -1e-7 / (odd_harmonics(50) / 2e6)),                # negative
], ids=["all_harmonics", "never_falls", "lengths", "negative"])
def test_demodulated_density_refuses_bad_spectra(frequency, density):
    with pytest.raises(measure.MeasureError):
        measure.demodulated_density(frequency, density, 2e6)


# harmonics of a periodic waveform

def test_harmonic_phasors_of_known_tones_against_the_start():
    carrier = 2e6
    time = np.sort(np.concatenate((np.linspace(0, 3e-6, 20001), [1.0001e-6, 2.2e-6])))
    value = 0.3 + np.sin(2 * np.pi * carrier * time + 0.4) + 0.2 * np.cos(2 * np.pi * 5 * carrier * time)
    start = 1e-6
    found = measure.harmonic_phasors(time, value, carrier, start, 4, [1, 3, 5])
    # the phase counts from start, two whole periods of the carrier and ten of the 5th
    assert found[0] == pytest.approx(np.exp(1j * 0.4), abs=1e-4)
    assert abs(found[1]) < 1e-4
    assert found[2] == pytest.approx(0.2j, abs=1e-4)
    assert found[0] == pytest.approx(measure.tone_phasor(time, value, carrier, start, 4), abs=1e-4)
    # a quarter period later the fundamental turns by 90 degrees, the 5th by 450
    later = measure.harmonic_phasors(time, value, carrier, start + 0.125e-6, 3, [1, 5])
    assert later[0] == pytest.approx(np.exp(1j * (0.4 + np.pi / 2)), abs=1e-4)
    assert later[1] == pytest.approx(0.2j * np.exp(2.5j * np.pi), abs=1e-4)


def test_harmonic_phasors_refuse_what_they_cannot_resolve():
    time = np.linspace(0, 3e-6, 3001)
    value = np.sin(2 * np.pi * 2e6 * time)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_phasors(time, value, 2e6, 1e-6, 8, [1])
    with pytest.raises(measure.MeasureError):
        measure.harmonic_phasors(time, value, 2e6, 1e-6, 2, [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.harmonic_phasors(time, value, 2e6, 1e-6, 2, [1.5])
    with pytest.raises(measure.MeasureError):
        measure.harmonic_phasors(time, value, 2e6, 1e-6, 2, [3000])
