import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "budget"))
import error_budget as budget  # noqa: E402

TT = budget.CORNERS[0]
IDEAL = budget.Amplifiers(charge_gbw_hz=1e15, charge_dc_gain=1e12, post_gbw_hz=1e15,
                          post_dc_gain=1e12, inverter_gbw_hz=1e15, inverter_dc_gain=1e12)


def test_ideal_channel_gives_the_nominal_sensitivity_less_the_rc_corner():
    # 0.5 V / 0.5 pF x 10 x 2/pi = 6.366 mV/fF; 2 MOhm and 0.5 pF at 2 MHz
    # leave 4.55 deg of lead and 0.3% of magnitude, both costing cos(phase)
    x = 2 * np.pi * 2e6 * 2e6 * 0.5e-12
    lead = np.arctan(1 / x)
    expected = 6.3662 * x / np.hypot(1, x) * np.cos(lead)
    assert budget.sensitivity_mv_per_ff(2e-12, IDEAL, TT) == pytest.approx(expected, rel=1e-4)
    assert budget.phase_error_deg(2e-12, IDEAL, TT) == pytest.approx(np.degrees(lead), rel=1e-6)
    assert np.degrees(lead) == pytest.approx(4.55, abs=0.01)


def test_loop_response_at_closed_loop_bandwidth():
    response = budget.loop_response(10e6, 100e6, 1e9, 0.1)
    assert abs(response) == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert np.degrees(np.angle(response)) == pytest.approx(-45, abs=1e-4)


def test_more_parasitic_lowers_sensitivity():
    amplifiers = budget.Amplifiers()
    low = budget.sensitivity_mv_per_ff(0.5e-12, amplifiers, TT)
    high = budget.sensitivity_mv_per_ff(2e-12, amplifiers, TT)
    assert high < low
    assert budget.parasitic_change_pct(amplifiers, TT) == pytest.approx(100 * (low - high) / low)


def test_cap_corner_moves_sensitivity_inversely():
    slow, fast = budget.CORNERS[1], budget.CORNERS[2]
    assert budget.sensitivity_mv_per_ff(2e-12, IDEAL, slow) < budget.sensitivity_mv_per_ff(2e-12, IDEAL, TT)
    assert budget.sensitivity_mv_per_ff(2e-12, IDEAL, fast) > budget.sensitivity_mv_per_ff(2e-12, IDEAL, TT)


def test_dc_resistor_noise_at_85c():
    # sqrt(4kT/R) / (2 pi f) / Vs: 0.0158 aF/rtHz for 2 MOhm at 2 MHz
    assert budget.noise_terms_af()["dc_resistor"] == pytest.approx(0.0158, rel=0.01)


def test_matched_input_capacitance_equals_rest_of_node():
    rest = budget.summing_node_f(2e-12, 0)
    assert rest == pytest.approx(2.7e-12)
    assert budget.matched_input_f(2e-12) == pytest.approx(rest, rel=1e-3)
    # 1.5 pF costs about 4% against the optimum
    ratio = budget.input_noise_af(1.5e-12) / budget.input_noise_af(rest)
    assert ratio == pytest.approx(4.2 / 1.5 ** 0.5 / (5.4 / 2.7 ** 0.5), rel=1e-6)


def test_pbias_filter_lowers_tail_term():
    filtered = budget.noise_terms_af()["tail_current"]
    unfiltered = budget.noise_terms_af(filter_corner_hz=None)["tail_current"]
    assert unfiltered > 4 * filtered


def test_from_db():
    assert budget.from_db(20 * np.log10(2)) == pytest.approx(2.0, rel=1e-12)
    assert budget.from_db(60) == pytest.approx(1000.0, rel=1e-12)


def test_bench_figures_follow_the_transistor_parasitic_change():
    # sens_change_pct of the parasitic bench, extracted core, after the noise redesign
    transistors = {"tt": 1.260, "ss_cold": 1.129, "ff_hot": 1.730}
    assert [corner.name for corner in budget.BENCH_CORNERS] == list(budget.LOOP_BENCH)
    changes = {corner.name: budget.parasitic_change_pct(budget.LOOP_BENCH[corner.name], corner)
               for corner in budget.BENCH_CORNERS}
    for name, change in changes.items():
        assert change == pytest.approx(transistors[name], rel=0.1)
    assert max(changes, key=changes.get) == "ff_hot"


def test_fold_of_a_flat_spectrum_is_pi_over_two():
    # 8/(pi^2 k^2) over every odd k sums to 1, and past k = 49 lies about 0.8% of it
    assert budget.fold(lambda k: 1.0) == pytest.approx(np.pi / 2 * np.sqrt(1 - 8 / np.pi ** 2 / 100), rel=2e-3)
    assert budget.fold(lambda k: 1.0 / k) < budget.fold(lambda k: 1.0)


def test_r_chain_term_against_hand_value():
    # 1.75 MOhm at 85 C: sqrt(4kT/R) / (w Vs) = 0.0169 aF/rtHz at the carrier, folded as 1/k
    terms = budget.demodulated_noise_af(budget.FIRST_CHANNEL)
    design = budget.FIRST_CHANNEL
    shape = lambda k: 1 / k / abs(1 + 1j * k * 2e6 / design.post_bandwidth_hz)
    assert terms["r_chain"] == pytest.approx(0.0169 * budget.fold(shape), rel=0.01)


def test_pair_gm_and_resistors_move_their_terms_as_sqrt():
    import dataclasses
    design = budget.FIRST_CHANNEL
    no_flicker = dataclasses.replace(design, charge=dataclasses.replace(design.charge, area=1.0))
    doubled = dataclasses.replace(no_flicker, charge=dataclasses.replace(no_flicker.charge, gm=2 * design.charge.gm))
    quarter = dataclasses.replace(design, post_input_ohm=design.post_input_ohm / 4,
                                  post_feedback_ohm=design.post_feedback_ohm / 4)
    base, twice, low = (budget.demodulated_noise_af(d) for d in (no_flicker, doubled, quarter))
    assert twice["input_pair"] == pytest.approx(base["input_pair"] / np.sqrt(2), rel=1e-9)
    assert low["post_resistors"] == pytest.approx(base["post_resistors"] / 2, rel=1e-9)
    # the first channel's figure, against 0.0631 aF/rtHz from the noise bench
    total = np.sqrt(sum(value ** 2 for value in budget.demodulated_noise_af(design).values()))
    assert total == pytest.approx(0.0631, rel=0.05)


def test_redesign_meets_the_stretch_figure_as_the_bench_does():
    # the noise bench on the redesigned channel reads 0.0459 aF/rtHz
    terms = budget.demodulated_noise_af(budget.NOISE_CHANNEL, carrier_gain=9.45e-3)
    total = np.sqrt(sum(value ** 2 for value in terms.values()))
    assert total == pytest.approx(0.0459, rel=0.05)
    assert total < 0.05
