"""Ring motion with Coriolis modulation through the channel, and the rate output."""

from dataclasses import dataclass

import numpy as np

from . import measure
from .channel import LowPass

RING_HZ = 20e3
RATE_FULL_SCALE_FF = 10.0
RATE_TONE_HZ = 10.0
RATE_BAND_HZ = 100.0
QUADRATURE_FF = 5.0

SAMPLE_HZ = 400e3
RECORD_S = 2.0
SEED = 1


def ring_motion(time, coriolis_ff, quadrature_ff, ring_hz=RING_HZ):
    """Imbalance of the sense pair: Coriolis in phase with the drive velocity (cos),
    quadrature in phase with the drive displacement (sin)."""
    phase = 2 * np.pi * ring_hz * time
    return coriolis_ff * np.cos(phase) + quadrature_ff * np.sin(phase)


@dataclass(frozen=True)
class Baseband:
    """The channel after demodulation of the carrier: S dC(t) through the low-pass shape.

    The square wave's harmonics land at twice the carrier and above, where the
    low-pass leaves nothing, so a long record can run at baseband rates.
    """
    sensitivity_v_per_ff: float     # static, with the low-pass DC gain
    lowpass: LowPass
    noise_af_rthz: float            # input-referred, white about the ring frequency

    def output(self, time, imbalance_ff, rng=None):
        shape = LowPass(1.0, self.lowpass.corner_hz, self.lowpass.quality)
        if rng is not None:
            step = time[1] - time[0]
            sigma_ff = 1e-3 * self.noise_af_rthz * np.sqrt(0.5 / step)
            imbalance_ff = imbalance_ff + sigma_ff * rng.standard_normal(time.size)
        return self.sensitivity_v_per_ff * shape.filter(time, imbalance_ff, RING_HZ)


def rate_figures(baseband, settle_s=1e-3):
    """Rate gain, its loss to the low-pass phase, the quadrature leak and the SNR.

    The gain and the leak come from short noiseless records. The SNR comes
    from a long record with a full-scale rate tone, quadrature and noise,
    demodulated with the drive's reference, over the rate band.
    """
    short = np.arange(0, settle_s + 50 / RING_HZ, 1 / SAMPLE_HZ)
    after = short >= settle_s

    coriolis = baseband.output(short, ring_motion(short, RATE_FULL_SCALE_FF, 0.0))
    gain = measure.rate_gain(short[after], coriolis[after], RING_HZ, RATE_FULL_SCALE_FF)
    quadrature = baseband.output(short, ring_motion(short, 0.0, QUADRATURE_FF))
    leak = measure.quadrature_leak_pct(short[after], quadrature[after], RING_HZ,
                                       QUADRATURE_FF, gain)

    return {"rate_sens_mv_per_ff": 1e3 * gain,
            "rate_loss_pct": 100 * (1 - gain / baseband.sensitivity_v_per_ff),
            "quadrature_leak_pct": leak,
            "snr_db": snr_db(baseband)}


def snr_db(baseband):
    _, rate = rate_record(baseband)
    return measure.band_snr_db(rate, SAMPLE_HZ, RATE_TONE_HZ, RATE_BAND_HZ)


def rate_record(baseband, seed=SEED):
    """The demodulated rate signal of a long record: 2 out(t) cos(w t).

    Its spectrum below the rate band holds the rate tone and the channel's
    noise; the ring frequency's images sit at 20 kHz and 40 kHz.
    """
    time = np.arange(0, RECORD_S, 1 / SAMPLE_HZ)
    coriolis = RATE_FULL_SCALE_FF * np.sin(2 * np.pi * RATE_TONE_HZ * time)
    imbalance = ring_motion(time, coriolis, QUADRATURE_FF)
    output = baseband.output(time, imbalance, np.random.default_rng(seed))
    return time, 2 * output * np.cos(2 * np.pi * RING_HZ * time)
