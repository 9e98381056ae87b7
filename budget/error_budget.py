#!/usr/bin/env python3
"""Error budget of the readout channel, from the technique's equations.

The gain and phase at the carrier take each OTA's gain-bandwidth and DC gain
from the loop benches, so the figures follow the transistors at each corner.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

BOLTZMANN = 1.380649e-23

# sensor and drive
CARRIER_HZ = 2e6
CARRIER_PEAK_V = 0.5
SENSE_F = 0.1e-12
FULL_SCALE_F = 10e-15

# charge amplifier
INTEGRATING_F = 0.5e-12
DC_RESISTOR_OHM = 2e6
# The noise terms keep the planned input capacitance. The loop benches see
# less at 2 MHz (BENCH_CORNERS), and no noise run has been compared with that.
INPUT_F = 1.5e-12
INPUT_GM_S = 3e-3

# post-amplifier, gain -10 on 2.5k and 25k
POST_INPUT_OHM = 2.5e3
POST_GAIN = 10.0

# noise shape of the OTAs
GAMMA = 0.7
LOAD_NOISE_RATIO = 0.5
VCM_SOURCE_OHM = 50.0

# tail path (review finding R7)
REFERENCE_A = 10e-6
REFERENCE_GM_PER_A = 15.0
TAIL_A = 400e-6
FILTER_CORNER_HZ = 80e3


@dataclass(frozen=True)
class Amplifiers:
    charge_gbw_hz: float = 160e6
    charge_dc_gain: float = 1000.0
    post_gbw_hz: float = 270e6
    post_dc_gain: float = 1000.0
    inverter_gbw_hz: float = 120e6
    inverter_dc_gain: float = 1000.0


@dataclass(frozen=True)
class Corner:
    name: str
    temp_c: float
    integrating_f: float
    resistor_ohm: float
    input_f: float = INPUT_F    # OTA input, or the whole rest of the node where measured


# kit corners: cap_cmim +-10%; rhigh 1700/1360 and -2300 ppm/K over 67 K at
# ss_cold, 1020/1360 and 58 K at ff_hot
CORNERS = (
    Corner("tt", 27.0, INTEGRATING_F, DC_RESISTOR_OHM),
    Corner("ss_cold", -40.0, 1.1 * INTEGRATING_F, DC_RESISTOR_OHM * 1700 / 1360 * (1 + 2300e-6 * 67)),
    Corner("ff_hot", 85.0, 0.9 * INTEGRATING_F, DC_RESISTOR_OHM * 1020 / 1360 * (1 - 2300e-6 * 58)),
)


def from_db(gain_db):
    return 10 ** (gain_db / 20)


# OTA gain with its real load, extracted core, after the noise redesign:
# signoff sim signoff/gyro_readout.toml charge_amp_loop post_amp_loop --samples 0
# (the charge amplifier's figures at 2 pF)
LOOP_BENCH = {
    "tt": Amplifiers(charge_gbw_hz=506.9e6, charge_dc_gain=from_db(47.76),
                     post_gbw_hz=357.9e6, post_dc_gain=from_db(55.78),
                     inverter_gbw_hz=139.0e6, inverter_dc_gain=from_db(55.78)),
    "ss_cold": Amplifiers(charge_gbw_hz=449.1e6, charge_dc_gain=from_db(48.94),
                          post_gbw_hz=295.7e6, post_dc_gain=from_db(58.45),
                          inverter_gbw_hz=108.8e6, inverter_dc_gain=from_db(57.21)),
    "ff_hot": Amplifiers(charge_gbw_hz=532.0e6, charge_dc_gain=from_db(45.00),
                         post_gbw_hz=394.5e6, post_dc_gain=from_db(49.73),
                         inverter_gbw_hz=153.3e6, inverter_dc_gain=from_db(52.53)),
}

# Summing node at 2 MHz from v(fb)/v(sense) of the same charge_amp_loop runs,
# as the model bench solves it. That ratio is (Yf + Ynode)/Yf with
# Yf = jw CI + 1/R, so the step between 0.5 and 2 pF gives CI and R, and the
# 2 pF run the rest of the node (OTA input, sense wiring, part of the R
# chain). CI is 9 fF under the cap corner because of the R chain.
BENCH_CORNERS = (
    Corner("tt", 27.0, 490.7e-15, 2.077e6, 853.7e-15),
    Corner("ss_cold", -40.0, 540.7e-15, 3.185e6, 837.2e-15),
    Corner("ff_hot", 85.0, 440.9e-15, 1.324e6, 857.8e-15),
)


def kelvin(temp_c):
    return temp_c + 273.15


# gain and phase at the carrier

def summing_node_f(parasitic_f, input_f=INPUT_F, integrating_f=INTEGRATING_F):
    """Total capacitance at the summing node."""
    return integrating_f + 2 * SENSE_F + parasitic_f + input_f


def rc_response(frequency, resistor, capacitor):
    """R parallel CI against CI alone: the high-pass of the DC-setting resistor."""
    x = 2j * np.pi * frequency * resistor * capacitor
    return x / (1 + x)


def loop_response(frequency, gbw, dc_gain, feedback_factor):
    """Closed-loop error of an OTA with one dominant pole: 1 / (1 + 1/(A beta))."""
    pole = gbw / dc_gain
    gain = dc_gain / (1 + 1j * frequency / pole)
    return 1 / (1 + 1 / (gain * feedback_factor))


def channel_response(frequency, parasitic_f, amplifiers, corner):
    """Complex gain error of the carrier path, ideal = 1.

    The inverting copy carries the signal half of each period, so its error
    enters as the mean of the two paths.
    """
    integrating = corner.integrating_f
    total = summing_node_f(parasitic_f, corner.input_f, integrating)
    charge = loop_response(frequency, amplifiers.charge_gbw_hz, amplifiers.charge_dc_gain,
                           integrating / total)
    resistor = rc_response(frequency, corner.resistor_ohm, integrating)
    post = loop_response(frequency, amplifiers.post_gbw_hz, amplifiers.post_dc_gain,
                         1 / (1 + POST_GAIN))
    inverter = loop_response(frequency, amplifiers.inverter_gbw_hz, amplifiers.inverter_dc_gain, 0.5)
    return charge * resistor * post * (1 + inverter) / 2


def sensitivity_mv_per_ff(parasitic_f, amplifiers, corner, frequency=CARRIER_HZ):
    """Baseband output per fF after full-wave demodulation of the sine.

    The clock has no phase correction, so the channel's phase error costs
    cos(phase).
    """
    error = channel_response(frequency, parasitic_f, amplifiers, corner)
    ideal = CARRIER_PEAK_V / corner.integrating_f * POST_GAIN * 2 / np.pi
    return 1e-12 * ideal * abs(error) * np.cos(np.angle(error))


def phase_error_deg(parasitic_f, amplifiers, corner, frequency=CARRIER_HZ):
    """Phase of the carrier path against the clock; negative is lag."""
    return float(np.degrees(np.angle(channel_response(frequency, parasitic_f, amplifiers, corner))))


def parasitic_change_pct(amplifiers, corner, low_f=0.5e-12, high_f=2e-12):
    low = sensitivity_mv_per_ff(low_f, amplifiers, corner)
    high = sensitivity_mv_per_ff(high_f, amplifiers, corner)
    return 100 * abs(high - low) / low


# noise, referred to the capacitance difference in aF/rtHz

def thermal_voltage_density(resistor, temp_c):
    return np.sqrt(4 * BOLTZMANN * kelvin(temp_c) * resistor)


def ota_voltage_density(gm, temp_c, gamma=GAMMA, load_ratio=LOAD_NOISE_RATIO):
    """Input-referred density of a pair with its mirror load."""
    return np.sqrt(2 * 4 * BOLTZMANN * kelvin(temp_c) * gamma * (1 + load_ratio) / gm)


def noise_terms_af(parasitic_f=2e-12, temp_c=85.0, input_f=INPUT_F, input_gm=INPUT_GM_S,
                   filter_corner_hz=FILTER_CORNER_HZ, frequency=CARRIER_HZ):
    """Each noise source referred to the capacitance difference, in aF/rtHz."""
    total = summing_node_f(parasitic_f, input_f)
    omega = 2 * np.pi * frequency
    to_af = 1e18 / CARRIER_PEAK_V

    # charge amplifier OTA, noise gain Ctot/CI, signal gain Vs/CI
    ota = ota_voltage_density(input_gm, temp_c) * total * to_af

    # DC resistor current noise integrated on CI
    resistor = np.sqrt(4 * BOLTZMANN * kelvin(temp_c) / DC_RESISTOR_OHM) / omega * to_af

    # post-amplifier input resistor and OTA, against the 1 mV/fF at its input
    post_resistor = thermal_voltage_density(POST_INPUT_OHM, temp_c) * np.sqrt(1 + 1 / POST_GAIN)
    post_ota = ota_voltage_density(input_gm, temp_c) * (1 + 1 / POST_GAIN)
    post = np.hypot(post_resistor, post_ota) * INTEGRATING_F * to_af

    # vcm source resistance on the non-inverting input
    vcm = thermal_voltage_density(VCM_SOURCE_OHM, temp_c) * total * to_af

    # tail current: the reference diode's noise, mirrored and filtered, and the
    # tail device's own; the source node moves and the loop carries that
    # node's current through Cgs of the input device
    k_t = 4 * BOLTZMANN * kelvin(temp_c) * GAMMA
    mirror = TAIL_A / REFERENCE_A
    reference = np.sqrt(k_t * REFERENCE_GM_PER_A * REFERENCE_A) * mirror
    if filter_corner_hz:
        reference /= abs(1 + 1j * frequency / filter_corner_hz)
    tail_own = np.sqrt(k_t * REFERENCE_GM_PER_A * TAIL_A)
    source_node = np.hypot(reference, tail_own) / (2 * input_gm)
    tail = input_f * source_node * to_af

    return {"charge_ota": ota, "dc_resistor": resistor, "post_amp": post,
            "vcm_source": vcm, "tail_current": tail}


def total_noise_af(**kwargs):
    return float(np.sqrt(sum(value ** 2 for value in noise_terms_af(**kwargs).values())))


def input_noise_af(input_f, parasitic_f=2e-12, temp_c=85.0):
    """Charge-amplifier OTA term against Cin, with gm in proportion to Cin.

    At a fixed gm/Cgs (a fixed fT) the term goes as (C0 + Cin)/sqrt(Cin),
    which is lowest at Cin = C0, the rest of the node.
    """
    gm = INPUT_GM_S * input_f / INPUT_F
    total = summing_node_f(parasitic_f, input_f)
    return ota_voltage_density(gm, temp_c) * total * 1e18 / CARRIER_PEAK_V


def matched_input_f(parasitic_f=2e-12):
    result = minimize_scalar(lambda c: input_noise_af(c * 1e-12, parasitic_f),
                             bounds=(0.05, 20), method="bounded")
    return result.x * 1e-12


# demodulated noise by device group, as the noise bench splits it

# kit noise at 85 C: drain thermal noise 4kT gamma gm, and flicker noise
# referred to the gate as K / (W L f), from the device_noise bench
# (make device_noise) at tt
GAMMA_PMOS = 1.05
GAMMA_NMOS = 0.61
FLICKER_PMOS = 6.7e-22
FLICKER_NMOS = 2.7e-22

RING_HZ = 20e3
HARMONICS = np.arange(1, 51, 2)


@dataclass(frozen=True)
class Pair:
    """A differential pair with its mirror: gm and gate area of one device each."""
    gm: float
    area: float
    mirror_gm: float
    mirror_area: float

    def density(self, frequency, temp_c):
        """Input-referred density of the pair and mirror, V/rtHz."""
        kt4 = 4 * BOLTZMANN * kelvin(temp_c)
        pair = kt4 * GAMMA_PMOS / self.gm + FLICKER_PMOS / (self.area * frequency)
        mirror = (kt4 * GAMMA_NMOS * self.mirror_gm
                  + self.mirror_gm ** 2 * FLICKER_NMOS / (self.mirror_area * frequency)) / self.gm ** 2
        return np.sqrt(2 * (pair + mirror))

    def pair_density(self, frequency, temp_c):
        return Pair(self.gm, self.area, 1e-30, 1.0).density(frequency, temp_c)


@dataclass(frozen=True)
class NoiseDesign:
    """What the noise depends on, read from the cells and their operating point at 85 C."""
    charge: Pair
    tail_coupling_f: float          # charge into sense per volt on the common source
    node_rest_f: float              # OTA input and wiring on the summing node
    tail_gm: float
    tail_filter_ohm: float
    tail_filter_f: float
    second_gm: float
    first_stage_gain: float
    resistor_ohm: float             # R chain at 85 C
    post: Pair
    post_input_ohm: float
    post_feedback_ohm: float
    post_bandwidth_hz: float        # closed-loop bandwidth that shapes the folded noise
    inverter: Pair
    inverter_ohm: float             # each of its two resistors
    follower: Pair
    lowpass_ohm: float              # each of the two Sallen-Key resistors
    switch_ohm: float


def fold(shape):
    """What the commutator folds from the odd harmonics, against the carrier density.

    shape(k) is the density at k times the carrier over the density at the
    carrier, and the result is referred through the demodulated gain, so a
    spectrum flat to every harmonic gives pi/2.
    """
    weights = 8 / (np.pi * HARMONICS) ** 2
    return float(np.sqrt(np.sum(weights * np.array([shape(k) for k in HARMONICS]) ** 2)) * np.pi / 2)


def demodulated_noise_af(design, parasitic_f=2e-12, temp_c=85.0, frequency=CARRIER_HZ,
                         carrier_gain=9.8e-3):
    """Each device group's part of the demodulated noise, in aF/rtHz.

    A density e at the charge amplifier's output at the carrier is e CI / Vs
    of imbalance; the chopped part then folds by fold() of its shape, and the
    parts after the commutator are referred through the demodulated gain
    (2/pi) G at 20 kHz. carrier_gain is G at the post-amplifier output, per fF.
    """
    kt4 = 4 * BOLTZMANN * kelvin(temp_c)
    to_af = 1e18 / CARRIER_PEAK_V
    total = INTEGRATING_F + 2 * SENSE_F + parasitic_f + design.node_rest_f
    rolloff = lambda k: 1 / abs(1 + 1j * k * frequency / design.post_bandwidth_hz)
    flat = fold(rolloff)
    flicker = fold(lambda k: rolloff(k) / np.sqrt(k))
    baseband = 1e18 / (2 / np.pi * carrier_gain * 1e15)

    def chopped(thermal, flicker_part, node_gain):
        return np.hypot(thermal * flat, flicker_part * flicker) * node_gain * to_af

    charge = design.charge
    pair_thermal = np.sqrt(2 * kt4 * GAMMA_PMOS / charge.gm)
    pair_flicker = np.sqrt(2 * FLICKER_PMOS / (charge.area * frequency))
    mirror_thermal = np.sqrt(2 * kt4 * GAMMA_NMOS * charge.mirror_gm) / charge.gm
    mirror_flicker = np.sqrt(2 * FLICKER_NMOS / (charge.mirror_area * frequency)) * charge.mirror_gm / charge.gm

    # tail: its own noise and its filter resistor's, through the filter,
    # move the common source, and the loop carries the charge that this puts
    # on sense
    filter_gain = 1 / abs(1 + 2j * np.pi * frequency * design.tail_filter_ohm * design.tail_filter_f)
    tail_current = np.sqrt(kt4 * GAMMA_PMOS * design.tail_gm
                           + (design.tail_gm * filter_gain) ** 2 * kt4 * design.tail_filter_ohm)
    tail = tail_current / (2 * charge.gm) * design.tail_coupling_f * to_af * flat

    second = np.sqrt(kt4 * GAMMA_NMOS / design.second_gm) / design.first_stage_gain

    r1, r2 = design.post_input_ohm, design.post_feedback_ohm
    post_resistors = np.sqrt(kt4 * (r1 + r1 ** 2 / r2))
    post_ota = design.post.density(frequency, temp_c) * (1 + r1 / r2)

    # the inverting copy: its own output noise e reaches the commutator as
    # e/2 straight and e/2 chopped
    def inverter_output(f):
        return np.hypot(np.sqrt(2 * kt4 * design.inverter_ohm), 2 * design.inverter.density(f, temp_c))

    inverter = np.hypot(inverter_output(RING_HZ) / 2 * baseband,
                        inverter_output(frequency) / 2 / carrier_gain * 1e3 * flat)

    return {
        "input_pair": chopped(pair_thermal, pair_flicker, total),
        "mirror": chopped(mirror_thermal, mirror_flicker, total),
        "tail": tail,
        "second_stage": second * total * to_af * flat,
        "r_chain": np.sqrt(kt4 / design.resistor_ohm) / (2 * np.pi * frequency) * to_af
        * fold(lambda k: rolloff(k) / k),
        "post_resistors": post_resistors * INTEGRATING_F * to_af * flat,
        "post_ota": post_ota * INTEGRATING_F * to_af * flat,
        "inverting_copy": inverter,
        "commutator": np.sqrt(kt4 * design.switch_ohm) * baseband,
        "lowpass_resistors": np.sqrt(2 * kt4 * design.lowpass_ohm) * baseband,
        "lowpass_follower": design.follower.density(RING_HZ, temp_c) * baseband,
        "sources": np.sqrt(kt4 * VCM_SOURCE_OHM) * total * to_af * flat,
    }


# the channel before the noise redesign: sizes of the cells, gm and gate
# capacitance from their operating point at tt, 85 C (extracted core)
FIRST_CHANNEL = NoiseDesign(
    charge=Pair(gm=3.77e-3, area=400e-6 * 0.3e-6, mirror_gm=1.15e-3, mirror_area=20e-6 * 1.5e-6),
    # An .ac current into the common source puts three times the charge on
    # sense that the input device's gate (0.44 pF) would, so the tail
    # coupling is that run's figure.
    tail_coupling_f=1.29e-12, node_rest_f=0.59e-12,
    tail_gm=5.43e-3, tail_filter_ohm=199e3, tail_filter_f=5.8e-12,
    second_gm=3.49e-3, first_stage_gain=40.0, resistor_ohm=1.75e6,
    post=Pair(gm=2.87e-3, area=210e-6 * 0.4e-6, mirror_gm=1.19e-3, mirror_area=20e-6 * 1e-6),
    post_input_ohm=10.1e3, post_feedback_ohm=101e3, post_bandwidth_hz=32e6,
    inverter=Pair(gm=0.78e-3, area=80e-6 * 0.5e-6, mirror_gm=0.45e-3, mirror_area=10e-6 * 1e-6),
    inverter_ohm=20.2e3,
    follower=Pair(gm=0.116e-3, area=80e-6 * 1e-6, mirror_gm=0.046e-3, mirror_area=36e-6 * 1e-6),
    lowpass_ohm=286e3, switch_ohm=600.0,
)


# the channel after the noise redesign, read in the same way
NOISE_CHANNEL = NoiseDesign(
    charge=Pair(gm=9.52e-3, area=720e-6 * 0.22e-6, mirror_gm=2.68e-3, mirror_area=80e-6 * 3e-6),
    tail_coupling_f=1.90e-12, node_rest_f=0.85e-12,
    tail_gm=13.7e-3, tail_filter_ohm=399e3, tail_filter_f=20.3e-12,
    second_gm=3.81e-3, first_stage_gain=40.0, resistor_ohm=1.75e6,
    post=Pair(gm=5.00e-3, area=480e-6 * 0.4e-6, mirror_gm=1.65e-3, mirror_area=30e-6 * 1.5e-6),
    post_input_ohm=2.53e3, post_feedback_ohm=25.3e3, post_bandwidth_hz=32e6,
    inverter=Pair(gm=0.84e-3, area=200e-6 * 1e-6, mirror_gm=0.27e-3, mirror_area=12e-6 * 4e-6),
    inverter_ohm=5.05e3,
    follower=Pair(gm=0.248e-3, area=360e-6 * 1.5e-6, mirror_gm=0.069e-3, mirror_area=36e-6 * 1e-6),
    lowpass_ohm=97.4e3, switch_ohm=350.0,
)


def report():
    lines = ["Predicted figures at the carrier with the loop benches' OTAs (2 pF unless noted)", ""]
    lines.append(f"{'corner':8} {'node':6} {'S mV/fF':>8} {'lag deg':>8} {'dS 0.5-2p %':>12}")
    for kit, bench in zip(CORNERS, BENCH_CORNERS):
        amplifiers = LOOP_BENCH[bench.name]
        for label, corner in (("kit", kit), ("bench", bench)):
            lines.append(f"{corner.name:8} {label:6} {sensitivity_mv_per_ff(2e-12, amplifiers, corner):8.3f} "
                         f"{-phase_error_deg(2e-12, amplifiers, corner):8.2f} "
                         f"{parasitic_change_pct(amplifiers, corner):12.3f}")
    lines += ["", "Noise at 85 C, 2 pF (aF/rtHz)"]
    for name, value in noise_terms_af().items():
        lines.append(f"  {name:14} {value:.4f}")
    lines.append(f"  {'total':14} {total_noise_af():.4f}")
    unfiltered = total_noise_af(filter_corner_hz=None)
    lines.append(f"  {'unfiltered tail':14} {unfiltered:.4f} (pbias without its RC filter)")
    lines += ["", "Demodulated noise by device group, 85 C, 2 pF (aF/rtHz)"]
    # carrier gain at pa_out per fF from the noise bench of each design
    for label, design, gain in (("first channel", FIRST_CHANNEL, 9.80e-3),
                                ("noise redesign", NOISE_CHANNEL, 9.45e-3)):
        terms = demodulated_noise_af(design, carrier_gain=gain)
        lines.append(f"  {label}: total {np.sqrt(sum(v ** 2 for v in terms.values())):.4f}")
        for name, value in terms.items():
            lines.append(f"    {name:18} {value:.4f}")
    lines += ["", "Charge-amplifier OTA term against input capacitance (85 C, 2 pF)"]
    optimum = matched_input_f()
    best = input_noise_af(optimum)
    for cin in (0.5e-12, 1.0e-12, 1.5e-12, optimum, 4e-12):
        lines.append(f"  Cin {cin * 1e12:5.2f} pF  {input_noise_af(cin):.4f} aF/rtHz  "
                     f"+{100 * (input_noise_af(cin) / best - 1):4.1f}%")
    lines.append(f"  matched optimum {optimum * 1e12:.2f} pF "
                 f"(rest of the node {summing_node_f(2e-12, 0) * 1e12:.2f} pF)")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
