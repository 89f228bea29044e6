import math

import pytest

from iccii_osc import model

G = 1 / 79.6e3
C = 20e-12


def quadratic_root(c2, c5, g1, g2, g3, g4, alpha, beta):
    """Root of s^2 C2 C5 + s C5 (G2 - alpha2 beta2 G3) + alpha1 beta1 beta2 alpha3 beta3 G1 G4, by hand."""
    a = c2 * c5
    b = c5 * (g2 - alpha[2] * beta[2] * g3)
    c = alpha[1] * beta[1] * beta[2] * alpha[3] * beta[3] * g1 * g4
    return -b / (2 * a), math.sqrt(c / a - (b / (2 * a)) ** 2)


def with_conveyors(params, alpha, beta):
    for k in model.CONVEYORS:
        params[f"alpha{k}"], params[f"beta{k}"] = alpha[k], beta[k]
    return params


# CHARACTERISTIC EQUATION

def test_reference_design_example():
    params = model.ideal_core(c2=400e-12, c5=400e-12, g1=1e-4, g2=1e-4, g3=1e-4, g4=1e-4)
    assert model.core(params)["frequency_hz"] / 1e3 == pytest.approx(39.79, abs=0.01)


def test_swapped_alpha_and_beta():
    values = dict(c2=400e-12, c5=400e-12, g1=1e-4, g2=1e-4, g3=1.02e-4, g4=1e-4)
    alpha = {1: 0.97, 2: 0.95, 3: 0.98}
    beta = {1: 1.02, 2: 1.04, 3: 1.01}
    frequency = model.core(with_conveyors(model.ideal_core(**values), alpha, beta))["frequency_hz"]
    _, omega = quadratic_root(**values, alpha=alpha, beta=beta)
    assert frequency == pytest.approx(omega / (2 * math.pi), rel=1e-9)

    # Conveyor 2's beta enters the constant term alone, so its swap moves f by about sqrt(0.95 / 1.04)
    swapped_alpha, swapped_beta = {**alpha, 2: beta[2]}, {**beta, 2: alpha[2]}
    swapped = model.core(with_conveyors(model.ideal_core(**values), swapped_alpha, swapped_beta))["frequency_hz"]
    _, omega = quadratic_root(**values, alpha=swapped_alpha, beta=swapped_beta)
    assert swapped == pytest.approx(omega / (2 * math.pi), rel=1e-9)
    assert swapped / frequency < 0.97

    # Conveyors 1 and 3 enter only as alpha times beta
    for k in (1, 3):
        other_alpha, other_beta = {**alpha, k: beta[k]}, {**beta, k: alpha[k]}
        other = model.core(with_conveyors(model.ideal_core(**values), other_alpha, other_beta))["frequency_hz"]
        assert other == pytest.approx(frequency, rel=1e-9)


def test_oscillation_condition_and_growth():
    alpha = {1: 1.0, 2: 0.98, 3: 1.0}
    beta = {1: 1.0, 2: 0.99, 3: 1.0}
    g3 = G / (alpha[2] * beta[2])
    balanced = model.core(with_conveyors(model.ideal_core(C, C, G, G, g3, G), alpha, beta))
    assert abs(balanced["sigma"]) < 1e-6 * 2 * math.pi * balanced["frequency_hz"]
    assert balanced["growth_per_cycle"] == pytest.approx(0.0, abs=1e-9)

    values = dict(c2=C, c5=C, g1=G, g2=G, g3=1.01 * g3, g4=G)
    grown = model.core(with_conveyors(model.ideal_core(**values), alpha, beta))
    sigma, omega = quadratic_root(**values, alpha=alpha, beta=beta)
    assert sigma == pytest.approx(alpha[2] * beta[2] * 0.01 * g3 / (2 * C))
    assert grown["sigma"] == pytest.approx(sigma, rel=1e-6)
    assert grown["growth_per_cycle"] == pytest.approx(math.exp(2 * math.pi * sigma / omega) - 1, rel=1e-6)


# INPUTS

def test_missing_parameter():
    params = model.nominal_parameters()
    del params["g2"]
    with pytest.raises(ValueError, match="parameter g2 is missing"):
        model.core(params)


def test_negative_parameter():
    params = model.nominal_parameters()
    params["c5"] = -20e-12
    with pytest.raises(ValueError, match="parameter c5 must be positive"):
        model.core(params)
    params = model.nominal_parameters()
    params["detector_droop"] = -4e3
    with pytest.raises(ValueError, match="parameter detector_droop must be positive"):
        model.wake(params)


def test_non_finite_parameter():
    params = model.nominal_parameters()
    params["alpha2"] = float("nan")
    with pytest.raises(ValueError, match="parameter alpha2 is not finite"):
        model.core(params)
    params = model.nominal_parameters()
    params["error_transconductance"] = float("inf")
    with pytest.raises(ValueError, match="parameter error_transconductance is not finite"):
        model.loop_margin(params)


def test_missing_block_figure():
    figures = dict(model.TT_REG_CHAR)
    del figures["amp_mv_325"]
    with pytest.raises(ValueError, match="amp_mv_325"):
        model.from_reg_char(figures)


# PARASITICS

def test_follower_lag_adds_its_angle_of_excess():
    params = model.ideal_core(C, C, G, G, G, G)
    params["beta_lag2"] = 2.0
    lagged = model.core(params)
    assert lagged["excess"] == pytest.approx(math.radians(2.0), rel=0.1)
    assert lagged["frequency_hz"] < 0.999 * model.core(model.ideal_core(C, C, G, G, G, G))["frequency_hz"]


def test_load_capacitance_damps_by_g1_cl_over_c5():
    params = model.ideal_core(C, C, 1.5 * G, G, G, G)
    params["load_capacitance"] = 2e-12
    assert model.core(params)["excess"] == pytest.approx(-1.5 * G * 2e-12 / C / G, rel=0.05)


def test_mos_conductance_lowers_growth():
    params = model.nominal_parameters(11)
    off = model.core(params)
    on = model.core({**params, "mos_conductance": 0.1 * params["g2"]})
    assert on["growth_per_cycle"] < off["growth_per_cycle"]
    assert off["excess"] - on["excess"] == pytest.approx(0.1, rel=0.2)


# AMPLITUDE LOOP

@pytest.mark.parametrize("target", [0.28, 0.33])
def test_settled_amplitude_follows_detector_target(target):
    figures = model.wake({**model.nominal_parameters(11), "target_vpp": target})
    assert figures["vpp_mv"] == pytest.approx(target * 1e3, rel=0.01)


def test_zero_resistor_gives_the_loop_its_margin():
    params = model.nominal_parameters(11)
    assert model.loop_margin(params)["phase_margin_deg"] > 45
    assert model.loop_margin({**params, "zero_resistance": 2e3})["phase_margin_deg"] < 30


def test_typical_corner_wakes_within_the_limit():
    figures = model.wake(model.nominal_parameters(11))
    assert figures["reasons"] == []
    assert 0 < figures["wake_cycles"] <= 25
    assert 255 <= figures["vpp_mv"] <= 345


def test_too_many_steps_is_refused():
    params = {**model.nominal_parameters(11), "max_steps": 1000}
    with pytest.raises(ValueError, match="max_steps"):
        model.wake(params)
