import math

import numpy as np
import pytest

from iccii_osc import measure, model, records, trim


# BENCH OUTPUT

def test_printed_figures_takes_the_last_value():
    log = "note: code 0 gives no frequency\nr3_kohm = 6.3e+01\nc2_pf=19.8\nr3_kohm = 64.5\n"
    assert records.printed_figures(log, ["r3_kohm", "c2_pf"]) == {"r3_kohm": 64.5, "c2_pf": 19.8}


@pytest.mark.parametrize("log", ["c2_pf = 19.8\n", "r3_kohm = abc\n", "r3_kohm = nan\n", ""])
def test_printed_figures_missing_or_garbled(log):
    with pytest.raises(ValueError, match="r3_kohm"):
        records.printed_figures(log, ["r3_kohm"])


# PASSIVE SCALES

def test_passive_scales_against_tt():
    scales = records.passive_scales({"tt": {"r3_kohm": 64.0, "c2_pf": 20.0},
                                     "slow_cold": {"r3_kohm": 72.0, "c2_pf": 21.0},
                                     "fast_hot": {"r3_kohm": 56.0, "c2_pf": 19.0}})
    assert scales["tt"] == (1.0, 1.0)
    assert scales["slow_cold"] == pytest.approx((1.125, 1.05))
    assert scales["fast_hot"] == pytest.approx((0.875, 0.95))


@pytest.mark.parametrize("passives", [{"slow_cold": {"r3_kohm": 72.0, "c2_pf": 21.0}},
                                      {"tt": {"r3_kohm": 64.0, "c2_pf": 20.0}, "fast_hot": {"r3_kohm": 56.0}},
                                      {"tt": {"r3_kohm": 64.0, "c2_pf": 20.0}, "fast_hot": {"r3_kohm": -1, "c2_pf": 19}}])
def test_passive_scales_refuse_missing_figures(passives):
    with pytest.raises(ValueError):
        records.passive_scales(passives)


# PARAMETER SETS

def test_at_code_follows_the_bank():
    params = model.nominal_parameters(11)
    for code in (0, 24, 31):
        moved = records.at_code(params, 11, code)
        nominal = model.nominal_parameters(code)
        assert moved["g1"] == pytest.approx(nominal["g1"], rel=1e-12)
        assert moved["companion_conductance"] == pytest.approx(nominal["companion_conductance"], rel=1e-12)
    assert records.at_code(params, 11, 0)["companion_conductance"] == 0
    with pytest.raises(ValueError):
        records.at_code(params, 11, 32)


@pytest.mark.parametrize("resistor_scale, capacitor_scale", [(1.1, 1.0), (1.0, 1.1), (0.9, 1.05)])
def test_frequency_goes_as_one_over_rc(resistor_scale, capacitor_scale):
    base = records.settled_frequency(model.nominal_parameters(11))
    scaled = records.settled_frequency(model.nominal_parameters(11, resistor_scale=resistor_scale,
                                                                capacitor_scale=capacitor_scale))
    assert scaled / base == pytest.approx(1 / (resistor_scale * capacitor_scale), rel=0.02)


def test_settled_frequency_is_the_wake_runs_own():
    params = model.nominal_parameters(11)
    frequency = records.settled_frequency(params)
    assert frequency / 1e3 == pytest.approx(model.wake(params)["freq_khz"], rel=2e-4)

    # f goes as the square root of G1, less what the fixed loads on x1 and OUT take
    ratio = records.settled_frequency(records.at_code(params, 11, 31)) / frequency
    assert ratio == pytest.approx(math.sqrt(trim.share(31) / trim.share(11)), rel=0.03)


# ERRORS

def test_error_sign_in_both_orders():
    assert records.error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert records.error_pct(100.0, 101.0) == pytest.approx(-0.990099, rel=1e-5)
    with pytest.raises(ValueError):
        records.error_pct(100.0, 0.0)


def test_worst_in_both_orders():
    assert records.worst({0: -3.0, 16: 2.0}) == (0, -3.0)
    assert records.worst({0: 2.0, 16: -3.0}) == (16, -3.0)
    assert records.worst({0: float("nan"), 31: 0.5}) == (31, 0.5)
    with pytest.raises(ValueError):
        records.worst({0: float("nan")})


# STEP FIGURES

def ringing(sign=-1.0, zeta=0.4, omega=2 * math.pi * 5e3, excursion=0.1):
    time = np.linspace(-50e-6, 2e-3, 40001)
    after = np.clip(time, 0, None)
    omega_d = omega * math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * omega * after)
    deviation = sign * excursion * decay * (np.cos(omega_d * after) + zeta * omega / omega_d * np.sin(omega_d * after))
    return time, 0.3 * (1 + np.where(time >= 0, deviation, 0.0))


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_step_figures_of_a_second_order_answer(sign):
    zeta = 0.4
    figures = records.step_figures(*ringing(sign, zeta))
    assert figures["excursion_pct"] == pytest.approx(sign * 10.0, rel=1e-3)
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-2)
    assert figures["final"] == pytest.approx(0.3, rel=1e-6)


def test_step_settling_of_an_exponential():
    time = np.linspace(-20e-6, 1e-3, 51001)
    envelope = 0.3 * (1 - 0.2 * np.exp(-np.clip(time, 0, None) / 20e-6) * (time >= 0))
    figures = records.step_figures(time, envelope, band=0.01)
    assert figures["settle_s"] == pytest.approx(20e-6 * math.log(20), rel=1e-3)
    assert figures["overshoot_pct"] == 0.0
    assert figures["excursion_pct"] == pytest.approx(-20.0, rel=1e-3)


def test_step_figures_refuse_bad_records():
    time, envelope = ringing()
    garbled = envelope.copy()
    garbled[100] = float("nan")
    with pytest.raises(measure.MeasureError):
        records.step_figures(time, garbled)
    with pytest.raises(measure.MeasureError, match="step"):
        records.step_figures(time[time >= 0], envelope[time >= 0])
    with pytest.raises(measure.MeasureError, match="still moving"):
        records.step_figures(time[time < 200e-6], envelope[time < 200e-6])
    with pytest.raises(measure.MeasureError):
        records.step_figures(time, envelope[:-1])


# STEP RESPONSE OF THE MODEL

@pytest.mark.parametrize("share", [0.05, -0.05])
def test_g2_step_moves_the_envelope_against_itself_and_back(share):
    params = model.nominal_parameters(11)
    response = records.step_response(params, share)
    time, envelope = response["time"], response["envelope"]
    target = params["target_vpp"]
    assert np.all(np.abs(envelope[time < 0] / target - 1) < 1e-6)

    # The loop's integrator brings the envelope back to its target
    figures = records.step_figures(time, envelope)
    assert figures["final"] == pytest.approx(target, rel=1e-3)
    assert math.copysign(1, figures["excursion_pct"]) == -math.copysign(1, share)

    # Right after the step the envelope moves at the core's growth with the added G2
    regulator = model.Regulator(params)
    expected = regulator.growth(regulator.presented(response["settled_gate"], target) + share * params["g2"])
    early = (time > 0) & (time < 2e-6)
    slope = np.polyfit(time[early], np.log(envelope[early]), 1)[0]
    assert slope == pytest.approx(expected, rel=0.1)


def test_step_response_refuses_too_many_steps():
    params = {**model.nominal_parameters(11), "max_steps": 1000}
    with pytest.raises(ValueError, match="max_steps"):
        records.step_response(params, 0.05)
