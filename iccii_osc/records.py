"""Long records from the model: frequency against the trim code, and the amplitude loop's step response."""

import math
import re

import numpy as np
from scipy.optimize import brentq

from iccii_osc import measure, model, trim


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


# BENCH OUTPUT

def printed_figures(log, names):
    """The last value printed as "name = number" under each name, or ValueError for one that is
    missing or not a finite number."""
    printed = dict(FIGURE.findall(log))
    values = {}
    for name in names:
        if name not in printed:
            raise ValueError(f"{name} was not printed")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise ValueError(f"{name} = {printed[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} = {printed[name]} is not finite")
    return values


# PARAMETER SETS AT OTHER CODES AND PASSIVES

def passive_scales(passives, reference="tt"):
    """Resistor and capacitor scale of each corner against the reference corner, from the R3 and C2
    that the trim points bench prints (r3_kohm, c2_pf)."""
    if reference not in passives:
        raise ValueError(f"no passives at the reference corner {reference}")
    base = passives[reference]
    scales = {}
    for corner, figures in passives.items():
        values = []
        for name in ("r3_kohm", "c2_pf"):
            value = float(figures.get(name, float("nan")))
            if not (math.isfinite(value) and value > 0 and base.get(name, 0) > 0):
                raise ValueError(f"{corner}: {name} is missing or not a positive number")
            values.append(value / float(base[name]))
        scales[corner] = tuple(values)
    return scales


def at_code(params, fitted_code, code):
    """The parameter set at another trim code: G1 follows the bank's law, and the companions on
    node d follow the code's two upper bits. The conveyors keep the figures of their fitted load."""
    g_nominal = params["g1"] / trim.share(fitted_code)
    bits = trim.bits(code)
    branches = (16 * bits[4] + 8 * bits[3]) * trim.G_UNIT * g_nominal
    return {**params, "g1": trim.share(code) * g_nominal,
            "companion_conductance": model.COMPONENTS["companion_share"] * branches}


def settled_frequency(params):
    """Frequency of the core with the MOS where the amplitude loop settles it."""
    regulator = model.Regulator(params)
    conductance, _, _ = regulator.settled()
    return model.core({**params, "mos_conductance": conductance})["frequency_hz"]


def error_pct(model_value, transistor_value):
    if not transistor_value > 0:
        raise ValueError(f"transistor figure must be positive, not {transistor_value}")
    return 100.0 * (model_value / transistor_value - 1.0)


def worst(errors):
    """The key and value of the error farthest from zero, ignoring NaN."""
    finite = {key: value for key, value in errors.items() if math.isfinite(value)}
    if not finite:
        raise ValueError("no finite error to pick from")
    key = max(finite, key=lambda one: abs(finite[one]))
    return key, finite[key]


# STEP RESPONSE OF THE AMPLITUDE LOOP

def step_response(params, step_share, before=20e-6, after=500e-6):
    """Envelope, hold node and AMP from the settled loop, with G2 stepped by step_share of itself at
    time 0. The run follows model.run's laws once armed, with READY high and its window widened."""
    regulator = model.Regulator(params)
    p = regulator.p
    target = p["target_vpp"]
    added = step_share * p["g2"]
    h = p["time_step"]
    steps = math.ceil((before + after) / h)
    if steps > p["max_steps"]:
        raise ValueError(f"the step run needs {steps} steps, more than max_steps ({p['max_steps']:.0f})")

    # The swing law makes the presented conductance depend on the gate twice, so the settled gate is
    # solved on presented() itself rather than taken from Regulator.settled.
    gate = brentq(lambda v: regulator.growth(regulator.presented(v, target)), 0.0, p["supply"], xtol=1e-12)

    def rates(time, state):
        vpp, held, hold, zero, amp = state
        current = regulator.error_current(held)
        into_zero = (hold - zero) / p["zero_resistance"]
        conductance = regulator.presented(hold, vpp) + (added if time >= 0 else 0.0)
        return np.array([regulator.growth(conductance) * vpp,
                         regulator.detector_rate(vpp, held),
                         (current - into_zero) / regulator.hold_capacitance,
                         into_zero / p["zero_capacitance"],
                         (p["amp_transresistance"] * current - amp) / p["amp_time_constant"]])

    time = -before
    state = np.array([target, target, gate, gate, 0.0])
    window = (-p["ready_window_below"] - p["ready_hysteresis"], p["ready_window_above"] + p["ready_hysteresis"])
    trace, ready_falls = [], []
    for _ in range(steps):
        state = model.loop_step(rates, time, state, h, p)
        time += h
        if not window[0] < state[4] < window[1] and not ready_falls:
            ready_falls.append(time)
        trace.append((time, *state))
    trace = np.array(trace)
    return {"time": trace[:, 0], "envelope": trace[:, 1], "held": trace[:, 2], "gate": trace[:, 3],
            "amp": trace[:, 5], "settled_gate": gate, "ready_falls": ready_falls}


def step_figures(time, envelope, step_time=0.0, band=0.01):
    """Figures of an envelope's answer to a disturbance at step_time: the first excursion from the
    final value (% of final, signed), the overshoot beyond final on the other side after it (% of the
    excursion), and the settling time from the step into band of final."""
    time, envelope = measure._check(time, envelope, "step_figures")
    if not band > 0:
        raise measure.MeasureError("step_figures: band must be positive")
    after = time >= step_time
    if after.sum() < 10 or not np.any(time < step_time):
        raise measure.MeasureError("step_figures: the record must hold the step and 10 points after it")
    t, values = time[after], envelope[after]

    # The last tenth of the record gives the final value, and must itself be settled.
    tail = values[t >= t[-1] - 0.1 * (t[-1] - t[0])]
    final = float(np.mean(tail))
    if not final > 0:
        raise measure.MeasureError("step_figures: the final envelope is not positive")
    if np.ptp(tail) > 0.1 * band * final:
        raise measure.MeasureError("step_figures: the envelope is still moving at the end of the record")

    deviation = values / final - 1.0
    first = int(np.argmax(np.abs(deviation)))
    excursion = float(deviation[first])
    if excursion == 0:
        return {"excursion_pct": 0.0, "overshoot_pct": 0.0, "settle_s": 0.0, "final": final}
    overshoot = max(0.0, float(np.max(-np.sign(excursion) * deviation[first:])))
    settle = measure.settle_time(t, values, final, band) - step_time
    return {"excursion_pct": 100.0 * excursion,
            "overshoot_pct": 100.0 * overshoot / abs(excursion),
            "settle_s": max(0.0, settle),
            "final": final}
