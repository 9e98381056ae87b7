#!/usr/bin/env python3
"""Error budget of the readout channel, from the technique's equations.

Run it before sizing: it prints the predicted sensitivity, phase lag,
parasitic sensitivity change and input-referred noise at each corner, and the
noise against the charge amplifier's input capacitance.
"""

from dataclasses import dataclass, replace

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
INPUT_F = 1.5e-12
INPUT_GM_S = 3e-3

# post-amplifier, gain -10 on 10k and 100k
POST_INPUT_OHM = 10e3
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
class Corner:
    name: str
    temp_c: float
    cap_scale: float        # cap_cmim against typical
    rhigh_scale: float      # sheet and temperature against typical
    gbw_scale: float        # gm ~ 1/R of the rppd bias resistor, Cc with the caps


# ss_cold: cap wcs +10%, rhigh 1700/1360 and -2300 ppm/K over 67 K;
# gbw 1/(1.1 * 1.1): rppd wcs and Cc wcs
CORNERS = (
    Corner("tt", 27.0, 1.0, 1.0, 1.0),
    Corner("ss_cold", -40.0, 1.1, 1700 / 1360 * (1 + 2300e-6 * 67), 1 / 1.21),
    Corner("ff_hot", 85.0, 0.9, 1020 / 1360 * (1 - 2300e-6 * 58), 1 / 0.81),
)


@dataclass(frozen=True)
class Amplifiers:
    charge_gbw_hz: float = 160e6
    charge_dc_gain: float = 1000.0
    post_gbw_hz: float = 270e6
    post_dc_gain: float = 1000.0
    inverter_gbw_hz: float = 120e6
    inverter_dc_gain: float = 1000.0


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
    integrating = INTEGRATING_F * corner.cap_scale
    total = summing_node_f(parasitic_f, integrating_f=integrating)
    charge = loop_response(frequency, amplifiers.charge_gbw_hz * corner.gbw_scale,
                           amplifiers.charge_dc_gain, integrating / total)
    resistor = rc_response(frequency, DC_RESISTOR_OHM * corner.rhigh_scale, integrating)
    post = loop_response(frequency, amplifiers.post_gbw_hz * corner.gbw_scale,
                         amplifiers.post_dc_gain, 1 / (1 + POST_GAIN))
    inverter = loop_response(frequency, amplifiers.inverter_gbw_hz * corner.gbw_scale,
                             amplifiers.inverter_dc_gain, 0.5)
    return charge * resistor * post * (1 + inverter) / 2


def sensitivity_mv_per_ff(parasitic_f, amplifiers, corner, frequency=CARRIER_HZ):
    """Baseband output per fF after full-wave demodulation of the sine.

    The clock has no phase correction, so the channel's phase error costs
    cos(phase).
    """
    error = channel_response(frequency, parasitic_f, amplifiers, corner)
    ideal = CARRIER_PEAK_V / (INTEGRATING_F * corner.cap_scale) * POST_GAIN * 2 / np.pi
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


def report(amplifiers=Amplifiers()):
    lines = ["Predicted figures at the carrier (2 pF parasitic unless noted)", ""]
    lines.append(f"{'corner':8} {'S mV/fF':>8} {'lag deg':>8} {'dS 0.5-2p %':>12} {'GBW scale':>9}")
    for corner in CORNERS:
        lines.append(f"{corner.name:8} {sensitivity_mv_per_ff(2e-12, amplifiers, corner):8.3f} "
                     f"{-phase_error_deg(2e-12, amplifiers, corner):8.2f} "
                     f"{parasitic_change_pct(amplifiers, corner):12.2f} {corner.gbw_scale:9.2f}")
    lines += ["", "Noise at 85 C, 2 pF (aF/rtHz)"]
    for name, value in noise_terms_af().items():
        lines.append(f"  {name:14} {value:.4f}")
    lines.append(f"  {'total':14} {total_noise_af():.4f}")
    unfiltered = total_noise_af(filter_corner_hz=None)
    lines.append(f"  {'unfiltered tail':14} {unfiltered:.4f} (pbias without its RC filter)")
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
