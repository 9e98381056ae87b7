"""The readout channel as equations, with parameters from the block benches."""

from dataclasses import dataclass

import numpy as np
from scipy import signal

CARRIER_HZ = 2e6
CARRIER_PEAK_V = 0.5
FEMTO = 1e-15
VCM = 0.45


def closed_loop(ideal, loop_gain):
    """A feedback stage: its ideal gain, less the error of a finite loop gain T."""
    return ideal * loop_gain / (1 + loop_gain)


@dataclass(frozen=True)
class ChargeAmp:
    """CI with R across it, on a summing node that the loop gain holds down.

    An imbalance dC puts dC * Vs of charge into the node each half period, and
    CI turns it into -dC * Vs / CI. R sets the DC level and leads the carrier by
    atan(1 / (w R CI)). Ctot (CI, the sense pair, the parasitic and the OTA's
    input) enters through the feedback factor CI / Ctot of the loop gain, which
    the loop bench measures with the real parasitic in place.
    """
    integrating_f: float
    resistor_ohm: float

    def gain(self, frequency, loop_gain):
        """Output per fF of imbalance at the carrier, in V."""
        x = 2j * np.pi * frequency * self.resistor_ohm * self.integrating_f
        ideal = -CARRIER_PEAK_V * FEMTO / self.integrating_f * x / (1 + x)
        return closed_loop(ideal, loop_gain)

    @classmethod
    def from_carrier(cls, frequency, gain, loop_gain):
        """CI and R from one carrier gain (V per fF) and the loop gain there.

        With the loop error taken out, 1/X = CI - j / (w R), so the real part
        gives CI and the imaginary part gives R.
        """
        ideal = gain * (1 + loop_gain) / loop_gain
        inverse = -CARRIER_PEAK_V * FEMTO / ideal
        if inverse.real <= 0 or inverse.imag >= 0:
            raise ValueError(f"carrier gain {gain} is no inverting integrator with a DC resistor")
        return cls(inverse.real, -1 / (2 * np.pi * frequency * inverse.imag))


@dataclass(frozen=True)
class FeedbackStage:
    """An inverting stage (post-amplifier or its copy) as k T / (1 + T).

    k is the resistor ratio with its lead capacitor, taken from the measured
    gain and the loop gain at the carrier.
    """
    ideal: complex
    loop_gain: complex

    @property
    def gain(self):
        return closed_loop(self.ideal, self.loop_gain)

    @classmethod
    def from_carrier(cls, gain, loop_gain):
        return cls(gain * (1 + loop_gain) / loop_gain, loop_gain)


@dataclass(frozen=True)
class LowPass:
    """Unity-gain Sallen-Key, K / (1 + s / (w0 Q) + s^2 / w0^2)."""
    dc_gain: float
    corner_hz: float
    quality: float

    def response(self, frequency):
        x = np.asarray(frequency) / self.corner_hz
        return self.dc_gain / (1 - x ** 2 + 1j * x / self.quality)

    @classmethod
    def from_response(cls, dc_gain, frequency, response):
        """w0 and Q from one point of the response and the DC gain.

        K / H = 1 - x^2 + j x / Q, with x = f / f0.
        """
        inverse = dc_gain / response
        if not 0 < inverse.real < 1 or inverse.imag <= 0:
            raise ValueError(f"response {response} at {frequency} Hz is no second-order low-pass")
        x = np.sqrt(1 - inverse.real)
        return cls(dc_gain, frequency / x, x / inverse.imag)

    def filter(self, time, value, match_hz=None):
        """The response to a waveform on an even time grid, starting settled.

        The bilinear map bends the frequency axis, which at baseband sample
        rates moves the phase at the ring frequency by a degree, so the map can
        be matched at one frequency.
        """
        step = time[1] - time[0]
        if match_hz is None:
            scale = 2 / step
        else:
            scale = 2 * np.pi * match_hz / np.tan(np.pi * match_hz * step)
        w0 = 2 * np.pi * self.corner_hz
        numerator, denominator = signal.bilinear([self.dc_gain * w0 ** 2],
                                                 [1, w0 / self.quality, w0 ** 2], scale / 2)
        start = signal.lfilter_zi(numerator, denominator) * value[0]
        return signal.lfilter(numerator, denominator, value, zi=start)[0]


def square_wave(time, frequency, instant):
    """+1 while the clock is high (half a period from each commutation instant), else -1.

    Each sample is the mean over its own step, so an edge between two samples
    lands where it belongs rather than on the grid.
    """
    step = time[1] - time[0]

    def high_time(t):
        cycles = (t - instant) * frequency
        return (np.floor(cycles) * 0.5 + np.minimum(cycles - np.floor(cycles), 0.5)) / frequency

    return 2 * (high_time(time + step / 2) - high_time(time - step / 2)) / step - 1


@dataclass(frozen=True)
class Channel:
    """Sense pair, charge amplifier, post-amplifier and copy, commutator, low-pass.

    The carrier gains hold at the sidebands too, since the ring's 20 kHz is 1%
    of the carrier and the chain's group delay is tens of ns.
    """
    charge_amp: ChargeAmp
    charge_loop_gain: dict          # by parasitic, at the carrier
    post_amp: FeedbackStage
    inverter: FeedbackStage
    commutation_s: float            # clock edge at the gates, after the carrier's zero
    lowpass: LowPass
    offset_v: float = 0.0
    carrier_hz: float = CARRIER_HZ

    def carrier_gains(self, parasitic):
        """pa_out and pa_inv per fF of imbalance at the carrier, in V."""
        charge = self.charge_amp.gain(self.carrier_hz, self.charge_loop_gain[parasitic])
        direct = charge * self.post_amp.gain
        return direct, direct * self.inverter.gain

    def carrier_lag_deg(self, parasitic):
        """Lag of pa_out behind the commutation instant, in degrees."""
        direct, _ = self.carrier_gains(parasitic)
        return -np.degrees(np.angle(direct)) - 360 * self.carrier_hz * self.commutation_s

    def output(self, time, imbalance_ff, parasitic):
        """The output voltage for an imbalance waveform (fF) on an even time grid.

        Each carrier waveform is Im(G dC e^(jwt)), for carriers that are sines
        from t = 0, and the commutator is a square-wave product:
        dm = (pa + inv) / 2 + sq(t) (pa - inv) / 2.
        """
        direct, inverted = self.carrier_gains(parasitic)
        carrier = np.exp(2j * np.pi * self.carrier_hz * time) * imbalance_ff
        pa = np.imag(direct * carrier)
        inv = np.imag(inverted * carrier)
        square = square_wave(time, self.carrier_hz, self.commutation_s)
        commutated = (pa + inv) / 2 + square * (pa - inv) / 2
        return VCM + self.offset_v + self.lowpass.filter(time, commutated)

    def demodulated_gain(self, parasitic):
        """Baseband output per fF of a static imbalance, in V.

        The mean of a sine lagging the square wave by phi over a period is
        (2 / pi) cos(phi) of its amplitude. Each path carries half a period.
        """
        direct, inverted = self.carrier_gains(parasitic)
        turn = np.exp(2j * np.pi * self.carrier_hz * self.commutation_s)
        return self.lowpass.dc_gain * (np.real(direct * turn) - np.real(inverted * turn)) / np.pi

    def time_grid(self, stop, points_per_period=64):
        step = 1 / (self.carrier_hz * points_per_period)
        return np.arange(0, stop, step)
