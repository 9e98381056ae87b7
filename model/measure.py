"""Figures of the model's records: synchronous components, band SNR, rate errors."""

import numpy as np

from readout.measure import MeasureError


def synchronous(time, value, frequency):
    """In-phase and quadrature amplitudes against cos(2 pi f t), over whole periods.

    Returns I + jQ for value = I cos(wt) + Q sin(wt). The record is cut to
    the last whole period so that no part-period leaks in.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise MeasureError("time and value do not pair up")
    periods = np.floor((time[-1] - time[0]) * frequency)
    if periods < 1:
        raise MeasureError("the record is shorter than one period")
    keep = time < time[0] + periods / frequency
    phase = 2 * np.pi * frequency * time[keep]
    return complex(2 * np.mean(value[keep] * np.cos(phase)),
                   2 * np.mean(value[keep] * np.sin(phase)))


def rate_gain(time, value, frequency, coriolis_ff):
    """Rate output per fF of Coriolis amplitude, with the drive's reference.

    A channel lag phi leaves cos(phi) of the Coriolis amplitude in phase.
    """
    if coriolis_ff == 0:
        raise MeasureError("no Coriolis amplitude")
    return synchronous(time, value, frequency).real / coriolis_ff


def quadrature_leak_pct(time, value, frequency, quadrature_ff, gain):
    """Quadrature that reads as rate, as a share of the quadrature amplitude.

    value is the response to quadrature alone and gain the rate gain, so a lag
    phi gives tan(phi).
    """
    if quadrature_ff == 0 or gain == 0:
        raise MeasureError("no quadrature amplitude or no rate gain")
    return 100 * abs(synchronous(time, value, frequency).real / quadrature_ff / gain)


def band_snr_db(value, sample_hz, tone_hz, band_hz, guard_bins=3):
    """SNR of a tone against the noise from DC to band_hz, in dB.

    The record is Hann-windowed. The tone is the power in guard_bins either
    side of its bin, and the noise is the mean power of the other bins in the
    band, from guard_bins above DC, spread over the whole band.
    """
    value = np.asarray(value, dtype=float)
    if value.size < 16 or not np.all(np.isfinite(value)):
        raise MeasureError("the record is too short or not finite")
    bin_hz = sample_hz / value.size
    if not 0 < tone_hz < band_hz < sample_hz / 2:
        raise MeasureError("tone and band do not fit the record's sample rate")
    tone_bin = int(round(tone_hz / bin_hz))
    band_bin = int(band_hz / bin_hz)
    if tone_bin - guard_bins <= guard_bins or tone_bin + guard_bins >= band_bin:
        raise MeasureError("the record is too short to resolve the tone in the band")
    window = np.hanning(value.size)
    power = np.abs(np.fft.rfft((value - np.mean(value)) * window)) ** 2
    tone = power[tone_bin - guard_bins:tone_bin + guard_bins + 1].sum()
    noise_bins = np.r_[guard_bins + 1:tone_bin - guard_bins, tone_bin + guard_bins + 1:band_bin + 1]
    noise = power[noise_bins].mean() * band_bin
    if noise <= 0:
        raise MeasureError("no noise in the band")
    return float(10 * np.log10(tone / noise))
