"""Behavioural model of the oscillator: the characteristic equation with non-ideal conveyors, and the amplitude loop."""

import math

import numpy as np
import scipy.linalg
from scipy.optimize import brentq

from iccii_osc import measure, trim

LAG_FREQUENCY = 100e3  # iccii_char reads each lag at 100 kHz
OMEGA_REFERENCE = 2 * math.pi * LAG_FREQUENCY
CONVEYORS = (1, 2, 3)

# COMPONENTS
# Values of cells/iccii_osc.spice and the cells it instantiates (trim_bank, amp_reg, ready_cmp), with the
# specification's load on OUT. The bank is the law of iccii_osc/trim.py on the nominal G1 of 1/79.65 kOhm.
COMPONENTS = {
    "r2": 79.6e3,
    "r3": 79.6e3 / 1.25,
    "r4": 86.6e3,
    "c2": 20e-12,
    "c5a": 18.6e-12,
    "c5b": 1.4e-12,
    "g1_nominal": 1 / (135e3 * 0.59),  # the base branch, 135 kOhm, is 0.59 of it
    "companion_share": 0.1,        # XRC4 and XRC3 beside R3, a tenth of the T4 and T3 branches
    "wire_a": 40e-15,
    "wire_b": 40e-15,
    "wire_d": 20e-15,
    "wire_x1": 30e-15,
    "wire_out": 30e-15,
    "load_resistance": 1e6,
    "load_capacitance": 2e-12,
    "vcm": 0.85,
    "node_b_offset": 0.084,        # loaded equilibrium of node b above VCM, which the kick adds to
    "detector_unit": 2.5e-9,       # discharge of each peak follower
    "detector_capacitance": 0.63e-12,
    "zero_resistance": 2e6,
    "zero_capacitance": 20e-12,
    "gate_coupling_a": 0.4e-12,    # XCC
    "gate_coupling_out": 0.31e-12, # XCQ
    "hold_capacitance": 0.04e-12,  # MOS gate and drains on the hold node, to ground
    "vcm_resistance": 1e3,         # the benches' VCM source
    "amp_resistance": 4.08e6,      # XRA, 11,429 squares
    "amp_copies": 3,
}

# BLOCK FIGURES AT TT
# Printed by the model bench, `signoff sim signoff/iccii_osc.toml model --corner tt` (extracted conveyors,
# schematic regulator), for conveyor 2 and the regulator.
TT_ICCII_CHAR = {"alpha": 0.9989343, "beta": 0.9946943, "lag_x_deg": 2.296058, "lag_z_deg": 0.8181337,
                 "gz_us": 0.003940415}
TT_REG_CHAR = {"detector_gain": 0.70328, "amp_target_mvpp": 308.356, "preset_pct": 24.0712, "arm_us": 9.78866,
               "amp_mv_275": 61.6761, "amp_mv_325": -31.1876}

# LOOP VALUES AT TT
# The MOS table, AMP's time constant, clamp and value at the kick, READY's window and filter time and the kick
# delay are those that the model bench measures at tt. Each swing coefficient k gives the MOS's fundamental
# conductance at 0.14 V on node a, with the well at AMID and the gate at half of node a or held, as 1 + k Va^2
# times the small-signal value at a gate of 0.39 V. It comes from transients of XMR alone at tt that are not
# kept, and no bench measures it at the other corners.
LOOP_DEFAULTS = {
    "mos_gate_voltages": (0.0, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70),
    "mos_conductances": (25.77e-6, 22.00e-6, 18.44e-6, 15.09e-6, 11.98e-6, 9.134e-6, 6.593e-6, 4.423e-6,
                         2.698e-6, 1.469e-6, 0.7097e-6, 0.3066e-6, 0.1197e-6, 0.04244e-6, 0.01374e-6),
    "mos_swing_coefficient": 10.6,
    "preset_swing_coefficient": 16.3,  # the same with the gate held, as the preset comparator holds it
    "detector_slope": 0.036,       # n*Ut of the weak-inversion followers, n = 1.4
    "detector_attack": 5e-6,       # a follower charges only at its own extreme, so about half a period
    "error_current_limit": 124e-9, # both pairs' tails, 62 nA each, steered to one side
    "amp_time_constant": 9.87e-6,
    "amp_clamp": 0.671,
    "amp_offset_at_kick": 0.198,
    "ready_window_above": 0.0437,
    "ready_window_below": 0.0437,
    "ready_hysteresis": 0.0147,
    "ready_filter_time": 40.5e-6,
    "kick_delay": 7.52e-6,
    "supply": 1.8,
    "run_time": 720e-6,            # from release, as the wake bench runs
    "time_step": 0.1e-6,
    "max_steps": 20000,
}

# PARAMETER NAMES
CORE = ("c2", "c5", "g1", "g2", "g3", "g4",
        *(f"{name}{k}" for k in CONVEYORS for name in ("alpha", "beta", "alpha_lag", "beta_lag", "z_conductance")),
        "mos_conductance", "companion_conductance", "load_conductance", "load_capacitance",
        "node_a_capacitance", "node_b_capacitance", "node_d_capacitance", "node_x1_capacitance",
        "out_capacitance", "vcm_resistance", "gate_coupling_a", "gate_coupling_out", "zero_resistance",
        "hold_capacitance")
LOOP = ("kick_vpp", "kick_delay", "arm_delay", "preset_share", "target_vpp", "detector_gain", "detector_droop",
        "detector_slope", "detector_attack", "error_transconductance", "error_current_limit",
        "zero_capacitance", "mos_swing_coefficient", "preset_swing_coefficient", "amp_transresistance",
        "amp_time_constant", "amp_clamp", "amp_offset_at_kick", "ready_window_above", "ready_window_below",
        "ready_hysteresis", "ready_filter_time", "supply", "run_time", "time_step", "max_steps")
TABLES = ("mos_gate_voltages", "mos_conductances")
SIGNED = {*(f"{name}{k}" for k in CONVEYORS for name in ("alpha_lag", "beta_lag")), "amp_offset_at_kick"}
POSITIVE = {"c2", "c5", "g2", "kick_vpp", "target_vpp", "detector_gain", "detector_droop", "detector_slope",
            "detector_attack", "error_current_limit", "zero_resistance", "zero_capacitance",
            "amp_transresistance", "amp_time_constant", "amp_clamp", "supply", "run_time", "time_step", "max_steps"}


# VALIDATION

def checked(params, names):
    """The named parameters as floats, or ValueError naming the first that is missing, not a number,
    not finite, or negative where that is unphysical."""
    if not isinstance(params, dict):
        raise ValueError(f"parameters must be a dict, not {type(params).__name__}")
    unknown = sorted(set(params) - set(CORE) - set(LOOP) - set(TABLES))
    if unknown:
        raise ValueError(f"unknown parameter {unknown[0]}")
    values = {}
    for name in names:
        if name not in params:
            raise ValueError(f"parameter {name} is missing")
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise ValueError(f"parameter {name} is not a number: {params[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is not finite: {value}")
        if name in POSITIVE and value <= 0:
            raise ValueError(f"parameter {name} must be positive, not {value}")
        if name not in SIGNED and value < 0:
            raise ValueError(f"parameter {name} must not be negative, not {value}")
        values[name] = value
    return values


def checked_table(params):
    for name in TABLES:
        if name not in params:
            raise ValueError(f"parameter {name} is missing")
    volts = np.asarray(params["mos_gate_voltages"], dtype=float)
    siemens = np.asarray(params["mos_conductances"], dtype=float)
    if volts.ndim != 1 or volts.shape != siemens.shape or volts.size < 2:
        raise ValueError("parameters mos_gate_voltages and mos_conductances must be equal lists of 2 or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(siemens))):
        raise ValueError("parameter mos_gate_voltages or mos_conductances is not finite")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("parameter mos_gate_voltages must rise strictly")
    if np.any(siemens <= 0) or np.any(np.diff(siemens) >= 0):
        raise ValueError("parameter mos_conductances must be positive and fall as the gate rises")
    return volts, siemens


# PARAMETER SETS

def ideal_core(c2, c5, g1, g2, g3, g4):
    """Ideal conveyors (alpha = beta = 1, no lag, no Z conductance), an ideal VCM source and no parasitics."""
    params = {name: 0.0 for name in CORE}
    params.update(c2=c2, c5=c5, g1=g1, g2=g2, g3=g3, g4=g4, zero_resistance=COMPONENTS["zero_resistance"])
    for k in CONVEYORS:
        params[f"alpha{k}"] = params[f"beta{k}"] = 1.0
    return params


def figure(figures, name):
    if name not in figures:
        raise ValueError(f"block figure {name} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise ValueError(f"block figure {name} is not a number: {figures[name]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"block figure {name} is not finite: {value}")
    return value


def from_iccii_char(figures, conveyors=CONVEYORS):
    """Conveyor parameters from the figures that benches/iccii_char.sp prints, for the given conveyors."""
    values = {}
    for k in conveyors:
        values[f"alpha{k}"] = figure(figures, "alpha")
        values[f"beta{k}"] = figure(figures, "beta")
        values[f"alpha_lag{k}"] = figure(figures, "lag_z_deg")
        values[f"beta_lag{k}"] = figure(figures, "lag_x_deg")
        values[f"z_conductance{k}"] = figure(figures, "gz_us") * 1e-6
    return values


def from_reg_char(figures, amp_transresistance=COMPONENTS["amp_copies"] * COMPONENTS["amp_resistance"]):
    """Regulator parameters from the figures that benches/reg_char.sp prints. AMP is copies of the hold
    branch into XRA, so its slope against the amplitude gives the error stage's transconductance."""
    gain = figure(figures, "detector_gain")
    slope = (figure(figures, "amp_mv_325") - figure(figures, "amp_mv_275")) / 50.0
    return {"detector_gain": gain,
            "target_vpp": figure(figures, "amp_target_mvpp") * 1e-3,
            "preset_share": figure(figures, "preset_pct") / 100.0,
            "arm_delay": figure(figures, "arm_us") * 1e-6,
            "error_transconductance": -slope / (amp_transresistance * gain)}


def nominal_parameters(code=trim.NOMINAL_CODE, iccii_char=TT_ICCII_CHAR, reg_char=TT_REG_CHAR,
                       resistor_scale=1.0, capacitor_scale=1.0):
    """The whole parameter set at a trim code, from the component values, with the conveyors and the
    regulator taken from block figures. iccii_char holds one set of figures for all three conveyors, or
    a set for each conveyor under its number, or is None for ideal conveyors."""
    parts = COMPONENTS
    g_nominal = parts["g1_nominal"] / resistor_scale
    bits = trim.bits(code)
    branches = (16 * bits[4] + 8 * bits[3]) * trim.G_UNIT * g_nominal
    c5 = (parts["c5a"] + parts["c5b"]) * capacitor_scale

    params = ideal_core(c2=parts["c2"] * capacitor_scale, c5=c5, g1=trim.share(code) * g_nominal,
                        g2=1 / (parts["r2"] * resistor_scale), g3=1 / (parts["r3"] * resistor_scale),
                        g4=1 / (parts["r4"] * resistor_scale))
    params.update(companion_conductance=parts["companion_share"] * branches,
                  load_conductance=1 / parts["load_resistance"], load_capacitance=parts["load_capacitance"],
                  node_a_capacitance=parts["wire_a"], node_b_capacitance=parts["wire_b"],
                  node_d_capacitance=parts["wire_d"], node_x1_capacitance=parts["wire_x1"],
                  out_capacitance=parts["wire_out"], vcm_resistance=parts["vcm_resistance"],
                  gate_coupling_a=parts["gate_coupling_a"] * capacitor_scale,
                  gate_coupling_out=parts["gate_coupling_out"] * capacitor_scale,
                  zero_resistance=parts["zero_resistance"] * resistor_scale,
                  hold_capacitance=parts["hold_capacitance"] * capacitor_scale)
    if iccii_char is not None and set(iccii_char) == set(CONVEYORS):
        for k in CONVEYORS:
            params.update(from_iccii_char(iccii_char[k], conveyors=(k,)))
    elif iccii_char is not None:
        params.update(from_iccii_char(iccii_char))

    kick = parts["vcm"] * parts["c5b"] * capacitor_scale / (c5 + parts["wire_b"])
    amp_transresistance = parts["amp_copies"] * parts["amp_resistance"] * resistor_scale
    params.update(LOOP_DEFAULTS)
    params.update(from_reg_char(reg_char, amp_transresistance))
    params.update(kick_vpp=2 * params["beta3"] * (parts["node_b_offset"] + kick),
                  detector_droop=parts["detector_unit"] / (parts["detector_capacitance"] * capacitor_scale),
                  zero_capacitance=parts["zero_capacitance"] * capacitor_scale,
                  amp_transresistance=amp_transresistance)
    return params


# CHARACTERISTIC EQUATION

UNKNOWNS = ("a", "b", "d", "x1", "out", "vcm", "hold", "ix1", "ix2", "ix3", "iz1", "iz2", "iz3")
WIRING = {1: ("d", "x1", "b"), 2: ("a", "d", "a"), 3: ("b", "out", "a")}  # Y, X and Z of each conveyor


def lag_time(degrees):
    """Time constant of a one-pole gain that lags by the given angle at 100 kHz."""
    return math.tan(math.radians(degrees)) / OMEGA_REFERENCE


def node_equations(params):
    """The network's equations as G + x C, with x = s / (2 pi 100 kHz), voltages against VSS and currents
    in units of G2 times a volt. X delivers ix into its node after a one-pole follower,
    (1 + s tau) (Vx - VCM) = -beta (Vy - VCM), and Z draws (1 + s tau) iz = alpha ix from its node.
    With an ideal VCM source, no gate divider and no lag, the determinant is
    s^2 C2 C5 + s C5 (G2 - alpha2 beta2 G3) + alpha1 beta1 beta2 alpha3 beta3 G1 G4."""
    p = checked(params, CORE)
    index = {name: i for i, name in enumerate(UNKNOWNS)}
    conductance = np.zeros((len(UNKNOWNS), len(UNKNOWNS)))
    capacitance = np.zeros_like(conductance)
    scale = p["g2"]

    def branch(row, column, g=0.0, c=0.0):
        conductance[index[row], index[column]] += g / scale
        capacitance[index[row], index[column]] += c * OMEGA_REFERENCE / scale

    def element(one, other, g=0.0, c=0.0):
        """A conductance and a capacitance between two nodes, other being None for VSS."""
        for node, sign in ((one, 1), (other, -1)):
            if node is None:
                continue
            branch(node, one, sign * g, sign * c)
            if other is not None:
                branch(node, other, -sign * g, -sign * c)

    # PASSIVE ELEMENTS
    element("a", "vcm", p["g2"] + p["mos_conductance"])
    element("a", None, p["z_conductance2"] + p["z_conductance3"], p["c2"] + p["node_a_capacitance"])
    element("b", None, p["z_conductance1"], p["c5"] + p["node_b_capacitance"])
    element("d", "vcm", p["g3"] + p["companion_conductance"])
    element("d", None, c=p["node_d_capacitance"])
    element("x1", "vcm", p["g1"])
    element("x1", None, c=p["node_x1_capacitance"])
    element("out", "vcm", p["g4"])
    element("out", None, p["load_conductance"], p["load_capacitance"] + p["out_capacitance"])
    element("a", "hold", c=p["gate_coupling_a"])
    element("out", "hold", c=p["gate_coupling_out"])
    element("hold", None, 1 / p["zero_resistance"], p["hold_capacitance"])

    # VCM SOURCE
    # The VCM row is Vvcm - R (current into it) = 0, so that R = 0 is an ideal source.
    row = index["vcm"]
    conductance[row] *= p["vcm_resistance"] * scale
    capacitance[row] *= p["vcm_resistance"] * scale
    conductance[row, row] += 1.0

    # CONVEYORS
    for k, (y, x, z) in WIRING.items():
        follower, tau_x = f"ix{k}", lag_time(p[f"beta_lag{k}"])
        mirror, tau_z = f"iz{k}", lag_time(p[f"alpha_lag{k}"])
        branch(x, follower, -scale)
        branch(z, mirror, scale)
        for column, g in ((x, 1.0), (y, p[f"beta{k}"]), ("vcm", -1.0 - p[f"beta{k}"])):
            conductance[index[follower], index[column]] += g
        capacitance[index[follower], index[x]] += tau_x * OMEGA_REFERENCE
        capacitance[index[follower], index["vcm"]] -= tau_x * OMEGA_REFERENCE
        conductance[index[mirror], index[mirror]] += 1.0
        capacitance[index[mirror], index[mirror]] += tau_z * OMEGA_REFERENCE
        conductance[index[mirror], index[follower]] -= p[f"alpha{k}"]
    return conductance, capacitance, p


def core(params):
    """Frequency, growth rate sigma (1/s), net excess as a share of G2, envelope growth per cycle and the
    ratio of node a's amplitude to OUT's, from the oscillating root of the characteristic equation."""
    conductance, capacitance, p = node_equations(params)
    roots, vectors = scipy.linalg.eig(conductance, -capacitance)
    keep = np.isfinite(roots) & (np.abs(roots) < 1e3)
    roots, vectors = roots[keep], vectors[:, keep]
    upper = np.nonzero(roots.imag > 1e-9)[0]
    if upper.size == 0:
        return {"frequency_hz": 0.0, "sigma": float(roots.real.max()) * OMEGA_REFERENCE,
                "excess": float("nan"), "growth_per_cycle": float("nan"), "node_a_per_out": float("nan")}
    pick = upper[np.argmax(roots[upper].real)]
    root = roots[pick] * OMEGA_REFERENCE
    mode = vectors[:, pick]
    return {"frequency_hz": float(root.imag) / (2 * math.pi),
            "sigma": float(root.real),
            "excess": 2 * float(root.real) * (p["c2"] + p["node_a_capacitance"]) / p["g2"],
            "growth_per_cycle": math.expm1(2 * math.pi * root.real / root.imag),
            "node_a_per_out": float(abs(mode[UNKNOWNS.index("a")]) / abs(mode[UNKNOWNS.index("out")]))}


# AMPLITUDE LOOP

class Regulator:
    """The loop's laws at one parameter set: the core's growth and frequency against the MOS's
    conductance, the MOS's conductance against its gate and node a's swing, the detector and the error stage."""

    def __init__(self, params):
        self.p = checked(params, CORE + LOOP)
        volts, siemens = checked_table(params)
        p = self.p
        # At the loop's own frequencies node a and OUT are AC ground, so the couplings load the hold node too.
        self.hold_capacitance = p["hold_capacitance"] + p["gate_coupling_a"] + p["gate_coupling_out"]

        # MOS law on a fine grid of the hold node, held flat beyond the table
        self.gate = np.linspace(0.0, p["supply"], 2001)
        self.law = np.exp(np.interp(self.gate, volts, np.log(siemens)))
        self.law_slope = np.gradient(self.law, self.gate)

        # Growth and frequency against the MOS's conductance
        self.conductance = np.linspace(0.0, 1.5 * p["g2"], 76)
        results = [core({**params, "mos_conductance": g}) for g in self.conductance]
        self.sigma = np.array([r["sigma"] for r in results])
        self.omega = np.array([2 * math.pi * r["frequency_hz"] for r in results])
        self.node_a_per_out = np.array([r["node_a_per_out"] for r in results])
        if not (np.all(self.omega > 0) and np.all(np.diff(self.sigma) < 0)):
            raise ValueError("the core does not oscillate with a growth that falls as the MOS conducts")

    def growth(self, conductance):
        return float(np.interp(conductance, self.conductance, self.sigma))

    def omega_at(self, conductance):
        return float(np.interp(conductance, self.conductance, self.omega))

    def mos(self, gate):
        return float(np.interp(gate, self.gate, self.law))

    def gate_for(self, conductance, what):
        if not self.law[-1] < conductance < self.law[0]:
            raise ValueError(f"{what} of {conductance:.3g} S is outside the MOS table")
        return brentq(lambda v: self.mos(v) - conductance, 0.0, self.p["supply"], xtol=1e-9)

    def swing(self, vpp, conductance, held=False):
        """Fundamental conductance over small-signal conductance at node a's amplitude, with the gate at
        half of node a or, during the preset, held."""
        node_a = 0.5 * vpp * float(np.interp(conductance, self.conductance, self.node_a_per_out))
        coefficient = self.p["preset_swing_coefficient" if held else "mos_swing_coefficient"]
        return 1.0 + coefficient * node_a ** 2

    def presented(self, gate, vpp, held=False):
        """The MOS's conductance as the oscillation sees it."""
        conductance = self.mos(gate)
        return conductance * self.swing(vpp, conductance, held)

    def error_current(self, held_vpp):
        """Current into the hold node, negative when the amplitude is high. The degenerated pairs stay
        linear until one side takes both tails."""
        p = self.p
        reading = p["detector_gain"] * (held_vpp - p["target_vpp"])
        limit = p["error_current_limit"]
        return -min(max(p["error_transconductance"] * reading, -limit), limit)

    def detector_rate(self, vpp, held_vpp):
        """Peak minus valley held on the detector capacitors. Each side droops at its discharge current and
        charges exponentially in its excess over n*Ut, but no faster than its attack time allows."""
        p = self.p
        excess = min((vpp - held_vpp) / (2 * p["detector_slope"]), 50.0)
        rate = 2 * p["detector_droop"] * math.expm1(excess)
        return min(rate, (vpp - held_vpp) / p["detector_attack"]) if rate > 0 else rate

    def settled(self):
        """Presented MOS conductance, gate voltage and swing factor at which the envelope holds still."""
        top = self.conductance[-1]
        if self.sigma[0] <= 0:
            raise ValueError("the core decays with the MOS off, so the loop has nothing to regulate")
        if self.sigma[-1] >= 0:
            raise ValueError(f"the core still grows with {top:.3g} S of MOS conductance")
        conductance = brentq(self.growth, 0.0, top, xtol=1e-12)
        swing = self.swing(self.p["target_vpp"], conductance)
        return conductance, self.gate_for(conductance / swing, "the settled MOS conductance"), swing


def loop_margin(params):
    """Phase margin of the amplitude loop from its small-signal loop gain at the settled point: the
    envelope (an integrator, made leaky by the MOS's swing law), the detector's pole at n*Ut over its
    droop, the error stage, the hold node's impedance with its zero resistor, and the MOS's slope."""
    regulator = Regulator(params)
    p = regulator.p
    conductance, gate, swing = regulator.settled()
    vpp = p["target_vpp"]

    step = 0.01 * p["g2"]
    sigma_slope = (regulator.growth(conductance + step) - regulator.growth(conductance - step)) / (2 * step)
    mos_slope = -swing * float(np.interp(gate, regulator.gate, regulator.law_slope))
    swing_slope = (regulator.swing(1.01 * vpp, conductance) - regulator.swing(0.99 * vpp, conductance)) / (0.02 * vpp)
    leak = -vpp * sigma_slope * regulator.mos(gate) * swing_slope
    detector_time = p["detector_slope"] / p["detector_droop"]

    frequency = np.logspace(1, 7, 6001)
    s = 2j * math.pi * frequency
    rz, cz, ch = p["zero_resistance"], p["zero_capacitance"], regulator.hold_capacitance
    envelope = -vpp * sigma_slope / (s + leak)
    detector = 1 / (1 + s * detector_time)
    hold = (1 + s * rz * cz) / (s * (cz + ch) * (1 + s * rz * cz * ch / (cz + ch)))
    gain = envelope * detector * p["detector_gain"] * p["error_transconductance"] * hold * mos_slope

    below = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the amplitude loop's gain does not cross unity between 10 Hz and 10 MHz")
    i = below[0]
    magnitude = np.log(np.abs(gain[i - 1:i + 1]))
    share = magnitude[0] / (magnitude[0] - magnitude[1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return {"phase_margin_deg": float(180 + phase[i - 1] + share * (phase[i] - phase[i - 1])),
            "crossover_hz": float(frequency[i - 1] * (frequency[i] / frequency[i - 1]) ** share),
            "settled_mos_share": conductance / p["g2"],
            "settled_gate_v": gate,
            "detector_time_s": detector_time}


def loop_step(rates, time, state, h, p):
    """One fourth-order Runge-Kutta step of the loop's state (envelope, detector, hold, zero, AMP),
    with the hold and zero nodes inside the supply and AMP inside its clamp."""
    k1 = rates(time, state)
    k2 = rates(time + h / 2, state + h / 2 * k1)
    k3 = rates(time + h / 2, state + h / 2 * k2)
    k4 = rates(time + h, state + h * k3)
    state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    state[2:4] = np.clip(state[2:4], 0.0, p["supply"])
    state[4] = np.clip(state[4], -p["amp_clamp"], p["amp_clamp"])
    return state


def run(regulator):
    """Envelope, detectors, hold and zero nodes, AMP and READY from the kick to the end of the run, on
    fixed RK4 steps, with the extremes of every half cycle."""
    p = regulator.p
    h = p["time_step"]
    steps = math.ceil((p["run_time"] - p["kick_delay"]) / h)
    if steps > p["max_steps"]:
        raise ValueError(f"the run needs {steps} steps, more than max_steps ({p['max_steps']:.0f})")
    fastest = min(p["zero_resistance"] * regulator.hold_capacitance, p["amp_time_constant"], p["detector_attack"])
    if h > 0.2 * fastest:
        raise ValueError(f"parameter time_step must be under a fifth of the loop's fastest time ({fastest:.3g} s)")
    preset = regulator.gate_for(p["preset_share"] * p["g2"], "the preset conductance")
    armed_at = p["kick_delay"] + p["arm_delay"]

    def rates(time, state):
        vpp, held, gate, zero, amp = state
        current = regulator.error_current(held)
        armed = time >= armed_at
        hold_rate = zero_rate = 0.0
        if armed:
            into_zero = (gate - zero) / p["zero_resistance"]
            hold_rate = (current - into_zero) / regulator.hold_capacitance
            zero_rate = into_zero / p["zero_capacitance"]
        return np.array([regulator.growth(regulator.presented(gate, vpp, held=not armed)) * vpp,
                         regulator.detector_rate(vpp, held),
                         hold_rate, zero_rate,
                         (p["amp_transresistance"] * current - amp) / p["amp_time_constant"]])

    # The detectors read no amplitude at the kick, and AMP starts where the preset left it.
    time = p["kick_delay"]
    state = np.array([p["kick_vpp"], 0.0, preset, preset, p["amp_offset_at_kick"]])
    phase, in_window, ready = 0.0, 0.0, False
    record = {"rises": [], "falls": [], "half_times": [], "half_vpp": [], "trace": [], "preset": preset}
    for _ in range(steps):
        state = loop_step(rates, time, state, h, p)
        time += h

        # Half cycles, at the extremes that follow the kick's own
        step_phase = regulator.omega_at(regulator.presented(state[2], state[0], time < armed_at)) * h
        if math.floor((phase + step_phase) / math.pi) > math.floor(phase / math.pi):
            record["half_times"].append(time)
            record["half_vpp"].append(state[0])
        phase += step_phase

        # READY window and filter
        widen = p["ready_hysteresis"] if ready else 0.0
        inside = -(p["ready_window_below"] + widen) < state[4] < p["ready_window_above"] + widen
        in_window = in_window + h if inside else 0.0
        if not ready and in_window >= p["ready_filter_time"]:
            ready = True
            record["rises"].append(time - (in_window - p["ready_filter_time"]))
        elif ready and not inside:
            ready = False
            record["falls"].append(time)
        record["trace"].append((time, *state, float(ready)))
    return record


def wake(params):
    """Wake-up from power-down release, with its figures named as the wake bench names them.

    The wake-up count is defined as iccii_osc/measure.py's wake() defines it for the transistor runs: the
    later of the interpolated time after which every half-cycle amplitude stays within 10% of the final one
    and READY's rising edge, measured from release and multiplied by the final frequency."""
    regulator = Regulator(params)
    p = regulator.p
    record = run(regulator)
    trace = np.array(record["trace"])
    half_times, half_vpp = np.array(record["half_times"]), np.array(record["half_vpp"])
    if half_vpp.size < 66:
        raise ValueError("the run holds fewer than 33 periods after the kick")

    # FINAL AMPLITUDE AND FREQUENCY, over the last 32 periods
    final = float(np.mean(half_vpp[-64:]))
    last = trace[:, 0] >= half_times[-65]
    presented = np.array([regulator.presented(gate, final) for gate in trace[last, 3]])
    frequency = float(np.mean([regulator.omega_at(g) for g in presented])) / (2 * math.pi)

    # WAKE-UP
    reasons = []
    rises, falls = record["rises"], record["falls"]
    try:
        settle = measure.settle_time(half_times, half_vpp, final)
    except measure.MeasureError as error:
        settle = float("nan")
        reasons.append(f"the envelope does not settle ({error})")
    if len(rises) != 1:
        reasons.append(f"READY rises {len(rises)} times")
    if falls:
        reasons.append(f"READY falls {len(falls)} times after rising")
    cycles = max(settle, rises[0]) * frequency if rises and math.isfinite(settle) else float("nan")

    kick = regulator.presented(record["preset"], p["kick_vpp"], held=True)
    return {"wake_cycles": cycles,
            "vpp_mv": final * 1e3,
            "freq_khz": frequency / 1e3,
            "overshoot_pct": float(half_vpp.max() / final - 1) * 100,
            "settle_us": settle * 1e6,
            "ready_us": rises[0] * 1e6 if rises else float("nan"),
            "kick_growth_per_cycle": math.expm1(2 * math.pi * regulator.growth(kick) / regulator.omega_at(kick)),
            "settled_mos_share": float(np.mean(presented)) / p["g2"],
            "reasons": reasons,
            "half_times": half_times, "half_vpp": half_vpp,
            "time": trace[:, 0], "envelope": trace[:, 1], "held": trace[:, 2], "gate": trace[:, 3],
            "amp": trace[:, 5], "ready": trace[:, 6]}


# PHASE NOISE

def phase_noise(params, noise_current_density, offsets=(1e3, 1e4)):
    """Linear, time-invariant estimate of the phase noise at each offset (dBc/Hz), from a white noise
    current density into node a (A/sqrt(Hz)) such as the noise bench prints. It is an estimate, because
    ngspice has no periodic noise analysis and its devices are silent in transient.

    The amplitude loop holds the net excess at zero, so the MOS's conductance is set where the oscillating
    root of the characteristic equation lies on the axis, s0 = j w0. Near that root node a's impedance is
    Za(s) = r / (s - s0), with r = va wa* w_ref / (G2 wH C v) from the root's right and left eigenvectors v
    and w and node_equations' scaled C, which defines a tank capacitance Ceff = 1 / (2 |r|) (C2 for ideal
    conveyors). Half of the noise that Za makes
    at w0 + dw is phase noise, so that

        L(df) = i^2 |r|^2 / (V0^2 (2 pi df)^2) = i^2 / (4 Ceff^2 V0^2 (2 pi df)^2),

    with V0 node a's peak amplitude, half of target_vpp on OUT times node a's amplitude per OUT's."""
    if noise_current_density is None:
        raise ValueError("the noise current density is missing")
    try:
        density = float(noise_current_density)
    except (TypeError, ValueError):
        raise ValueError(f"the noise current density is not a number: {noise_current_density!r}") from None
    if not math.isfinite(density) or density <= 0:
        raise ValueError(f"the noise current density must be positive and finite, not {density}")
    try:
        offsets = [float(offset) for offset in offsets]
    except (TypeError, ValueError):
        raise ValueError(f"offsets must be a list of frequencies, not {offsets!r}") from None
    if not offsets or not all(math.isfinite(offset) and offset > 0 for offset in offsets):
        raise ValueError(f"offsets must be positive and finite, not {offsets}")
    p = checked(params, CORE + ("target_vpp",))
    values = {name: params[name] for name in CORE}

    # MOS AT ZERO NET EXCESS
    def sigma(conductance):
        return core({**values, "mos_conductance": conductance})["sigma"]

    top = 1.5 * p["g2"]
    if sigma(0.0) < 0:
        raise ValueError("the core decays with the MOS off, so no MOS conductance holds the net excess at zero")
    if sigma(top) >= 0:
        raise ValueError(f"the core still grows with {top:.3g} S of MOS conductance")
    mos = brentq(sigma, 0.0, top, xtol=1e-9 * p["g2"])

    # RESIDUE OF NODE A'S IMPEDANCE
    conductance, capacitance, _ = node_equations({**values, "mos_conductance": mos})
    roots, left, right = scipy.linalg.eig(conductance, -capacitance, left=True, right=True)
    keep = np.nonzero(np.isfinite(roots) & (np.abs(roots) < 1e3) & (roots.imag > 1e-9))[0]
    if keep.size == 0:
        raise ValueError("the core has no oscillating root")
    pick = keep[np.argmax(roots[keep].real)]
    v, w = right[:, pick], left[:, pick]
    a, out = UNKNOWNS.index("a"), UNKNOWNS.index("out")
    residue = float(abs(v[a] * np.conj(w[a]) * OMEGA_REFERENCE / (p["g2"] * (np.conj(w) @ capacitance @ v))))
    frequency = float(roots[pick].imag) * LAG_FREQUENCY
    amplitude = 0.5 * p["target_vpp"] * float(abs(v[a]) / abs(v[out]))
    if any(offset >= 0.5 * frequency for offset in offsets):
        raise ValueError(f"offsets must be below half the oscillation frequency ({frequency:.4g} Hz)")

    spectrum = [density ** 2 * residue ** 2 / (amplitude * 2 * math.pi * offset) ** 2 for offset in offsets]
    return {"offsets_hz": tuple(offsets),
            "dbc_per_hz": tuple(10 * math.log10(value) for value in spectrum),
            "frequency_hz": frequency,
            "node_a_vpeak": amplitude,
            "tank_capacitance": float(1 / (2 * residue)),
            "mos_conductance": mos}
