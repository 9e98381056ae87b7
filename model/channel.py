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
    """CI with R across it, on a summing node that the OTA's loop gain holds down.

    An imbalance dC puts dC * Vs of charge into the node each half period, and
    CI turns it into -dC * Vs / CI. R sets the DC level and leads the carrier by
    atan(1 / (w R CI)). The OTA's gain A closes the loop through the feedback
    factor Yf / (Yf + Yrest + jw Cpar), where Yf = jw CI + 1/R and Yrest holds
    the sense pair, the OTA's input and the wiring. A and Yrest are taken at
    the carrier, so the model holds there and at the ring's sidebands.
    """
    integrating_f: float
    resistor_ohm: float
    rest_s: complex                 # summing node less CI, R and the parasitic, at the carrier
    ota: complex                    # OTA gain at the carrier with its real load
    carrier_hz: float = CARRIER_HZ

    @property
    def feedback_s(self):
        return 2j * np.pi * self.carrier_hz * self.integrating_f + 1 / self.resistor_ohm

    def loop_gain(self, parasitic_f):
        node = self.rest_s + 2j * np.pi * self.carrier_hz * parasitic_f
        return self.ota * self.feedback_s / (self.feedback_s + node)

    def gain(self, parasitic_f):
        """Output per fF of imbalance at the carrier, in V."""
        ideal = -2j * np.pi * self.carrier_hz * CARRIER_PEAK_V * FEMTO / self.feedback_s
        return closed_loop(ideal, self.loop_gain(parasitic_f))

    def transimpedance(self, parasitic_f):
        """Output per A of current into the summing node, in ohm."""
        return closed_loop(-1 / self.feedback_s, self.loop_gain(parasitic_f))

    def at(self, frequency, ratio, parasitic_f, ota):
        """The same CI and R at another frequency, where the opened loop's
        v(fb) / v(sense) is `ratio` with `parasitic_f` on the node and the OTA
        gain is `ota`.

        Taking the rest of the node from one ratio keeps the loop gain that
        the loop bench shows there, A / ratio, whatever the node holds.
        """
        feedback = 2j * np.pi * frequency * self.integrating_f + 1 / self.resistor_ohm
        rest = (ratio - 1) * feedback - 2j * np.pi * frequency * parasitic_f
        return ChargeAmp(self.integrating_f, self.resistor_ohm, complex(rest), complex(ota), frequency)

    @classmethod
    def from_node(cls, ratios, ota, carrier_hz=CARRIER_HZ):
        """CI, R and the rest of the node from v(fb) / v(sense) at two parasitics.

        With the loop opened at the OTA output, that ratio is (Yf + Ynode) / Yf,
        so the step between two parasitics is jw dCpar / Yf. ratios maps each
        parasitic in F to its ratio at the carrier; the largest parasitic gives
        the rest of the node.
        """
        if len(ratios) != 2:
            raise ValueError("the summing node needs the loop bench at two parasitics")
        (low, low_ratio), (high, high_ratio) = sorted(ratios.items())
        omega = 2 * np.pi * carrier_hz
        feedback = 1j * omega * (high - low) / (high_ratio - low_ratio)
        if feedback.real <= 0 or feedback.imag <= 0:
            raise ValueError(f"node ratios {low_ratio} and {high_ratio} give no capacitor with a resistor across it")
        rest = (high_ratio - 1) * feedback - 1j * omega * high
        return cls(feedback.imag / omega, 1 / feedback.real, rest, ota, carrier_hz)


@dataclass(frozen=True)
class FeedbackStage:
    """An inverting stage (post-amplifier or its copy): -Y1/Y2 with the loop error.

    Y1 is the input network and Y2 the feedback network (its lead capacitor
    included) at the carrier, and the OTA closes the loop through
    T = A Y2 / (Y1 + Y2 + Ys), with Ys what else hangs on the summing node.
    """
    input_ratio: complex            # Y1 / Y2
    node_ratio: complex             # Ys / Y2
    ota: complex                    # OTA gain at the carrier with its real load

    @property
    def ideal(self):
        return -self.input_ratio

    @property
    def loop_gain(self):
        return self.ota / (self.input_ratio + 1 + self.node_ratio)

    @property
    def gain(self):
        return closed_loop(self.ideal, self.loop_gain)

    @property
    def noise_gain(self):
        """Output per V at the OTA's non-inverting input, such as its offset."""
        return closed_loop(1 + self.input_ratio + self.node_ratio, self.loop_gain)

    @classmethod
    def from_node(cls, runs, ota):
        """Y1/Y2 and Ys/Y2 from the summing node's voltages in two runs.

        In every run (v_in - v_node) Y1 + (v_fb - v_node) Y2 = v_node Ys, so two
        runs that drive the node from either side (the input, then the
        feedback network) give both ratios. runs holds (v_in, v_node, v_fb)
        at the carrier for each.
        """
        if len(runs) != 2:
            raise ValueError("the summing node needs two runs")
        matrix = np.array([[v_in - v_node, -v_node] for v_in, v_node, _ in runs])
        right = np.array([v_node - v_fb for _, v_node, v_fb in runs])
        if abs(np.linalg.det(matrix)) < 1e-9 * np.max(np.abs(matrix)) ** 2:
            raise ValueError("the two runs drive the summing node alike")
        input_ratio, node_ratio = np.linalg.solve(matrix, right)
        if input_ratio.real <= 0:
            raise ValueError(f"input network ratio {input_ratio} is not a resistor ratio")
        return cls(complex(input_ratio), complex(node_ratio), ota)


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
    post_amp: FeedbackStage
    inverter: FeedbackStage
    commutation_s: float            # clock edge at the gates, after the carrier's zero
    lowpass: LowPass
    offset_v: float = 0.0
    carrier_hz: float = CARRIER_HZ

    def carrier_gains(self, parasitic):
        """pa_out and pa_inv per fF of imbalance at the carrier, in V, for a parasitic in F."""
        charge = self.charge_amp.gain(parasitic)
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
