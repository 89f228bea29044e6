import math

import numpy as np
import pytest

from iccii_osc import model, noise

G = 1 / 79.6e3
C = 20e-12
DENSITY = 1e-12


def ideal(c2, c5, g1, g4):
    params = model.ideal_core(c2, c5, g1, G, 1.25 * G, g4)
    params["target_vpp"] = 0.3
    return params


def analytic(density, c2, c5, g1, g4, offset):
    """L = i^2 / (4 C2^2 V0^2 dw^2), node a at sqrt(G4 C5 / (G1 C2)) of OUT's 150 mV."""
    amplitude = 0.15 * math.sqrt(g4 * c5 / (g1 * c2))
    return 10 * math.log10(density ** 2 / (4 * c2 ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2))


# MODEL ESTIMATE

@pytest.mark.parametrize("c2, c5, g1, g4", [(C, C, G, G), (C, 1.5 * C, 1.3 * G, 0.8 * G), (1.5 * C, C, 0.8 * G, 1.3 * G)])
def test_ideal_core_is_a_tank_of_c2(c2, c5, g1, g4):
    estimate = model.phase_noise(ideal(c2, c5, g1, g4), DENSITY)
    assert estimate["tank_capacitance"] == pytest.approx(c2, rel=1e-6)
    for offset, value in zip(estimate["offsets_hz"], estimate["dbc_per_hz"]):
        assert value == pytest.approx(analytic(DENSITY, c2, c5, g1, g4, offset), abs=0.01)


def test_mos_takes_the_excess():
    estimate = model.phase_noise(ideal(C, C, G, G), DENSITY)
    assert estimate["mos_conductance"] == pytest.approx(0.25 * G, rel=1e-6)
    assert estimate["frequency_hz"] == pytest.approx(G / (2 * math.pi * C), rel=1e-6)


def test_twice_the_density_is_six_db():
    params = model.nominal_parameters(11)
    once = model.phase_noise(params, DENSITY)["dbc_per_hz"]
    twice = model.phase_noise(params, 2 * DENSITY)["dbc_per_hz"]
    for low, high in zip(once, twice):
        assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_twenty_db_a_decade():
    estimate = model.phase_noise(model.nominal_parameters(11), 9e-12, offsets=(1e3, 1e4))
    assert estimate["dbc_per_hz"][0] - estimate["dbc_per_hz"][1] == pytest.approx(20.0, abs=1e-9)


def test_residue_matches_node_a_impedance():
    params = model.nominal_parameters(11)
    estimate = model.phase_noise(params, DENSITY)
    conductance, capacitance, p = model.node_equations({**params, "mos_conductance": estimate["mos_conductance"]})
    injected = np.zeros(len(model.UNKNOWNS))
    injected[model.UNKNOWNS.index("a")] = 1 / p["g2"]
    for offset in (30.0, 100.0):
        x = 1j * (estimate["frequency_hz"] + offset) / model.LAG_FREQUENCY
        impedance = abs(np.linalg.solve(conductance + x * capacitance, injected)[model.UNKNOWNS.index("a")])
        assert impedance == pytest.approx(1 / (2 * estimate["tank_capacitance"] * 2 * math.pi * offset), rel=0.01)


def test_nominal_tank_is_near_c2():
    estimate = model.phase_noise(model.nominal_parameters(11), DENSITY)
    assert 0.9 * C < estimate["tank_capacitance"] < 1.2 * C
    assert 95e3 < estimate["frequency_hz"] < 105e3


# INPUTS

@pytest.mark.parametrize("density", [None, -1e-12, 0.0, float("nan"), float("inf"), "9 pA", [1e-12]])
def test_bad_density_is_refused(density):
    with pytest.raises(ValueError, match="noise current density"):
        model.phase_noise(model.nominal_parameters(11), density)


@pytest.mark.parametrize("offsets", [(), (-1e3,), (0.0, 1e4), (float("nan"),), (60e3,), None, ("1 kHz",)])
def test_bad_offsets_are_refused(offsets):
    with pytest.raises(ValueError, match="offsets"):
        model.phase_noise(model.nominal_parameters(11), DENSITY, offsets=offsets)


def test_missing_amplitude_is_refused():
    with pytest.raises(ValueError, match="parameter target_vpp is missing"):
        model.phase_noise(model.ideal_core(C, C, G, G, 1.25 * G, G), DENSITY)


def test_core_without_excess_is_refused():
    params = {**ideal(C, C, G, G), "g3": 0.9 * G}
    with pytest.raises(ValueError, match="decays with the MOS off"):
        model.phase_noise(params, DENSITY)


# NOISE PLOT

def raw_text(names, rows, flags="real"):
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tdensity" for i, name in enumerate(names)]
    lines.append("Values:")
    for i, row in enumerate(rows):
        lines.append(f" {i}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    return "\n".join(lines) + "\n"


# Two resistors at 3 and 4 nV/sqrt(Hz) out (5 in all), a MOS at 12, so 13 nV out and 1.3 pA in at point 1
NAMES = ["frequency", "inoise_spectrum",
         "onoise_r.xdut.xr2a.rbody", "onoise_r.xdut.xr2a.rbody_1overf", "onoise_r.xdut.xr2a.rbody_thermal",
         "onoise_rvcm", "onoise_rvcm_thermal",
         "onoise.m.xdut.xc2.xny_tail_in.msky130_fd_pr__nfet_01v8",
         "onoise.m.xdut.xc2.xny_tail_in.msky130_fd_pr__nfet_01v8.id",
         "onoise.m.xdut.xc2.xny_tail_in.msky130_fd_pr__nfet_01v8.1overf",
         "onoise_spectrum"]
ROWS = [[99e3, 1.2e-12, 3e-9, 0.0, 3e-9, 4e-9, 4e-9, 12e-9, 11e-9, 4.8e-9, 13e-9],
        [100e3, 1.3e-12, 3e-9, 0.0, 3e-9, 4e-9, 4e-9, 12e-9, 11e-9, 4.8e-9, 13e-9]]
GROUPS = (("resistors", ("xdut.xr2a.", "xdut.xr3.")), ("x2", "xdut.xc2."))


def test_noise_plot_by_device_and_group(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, ROWS))
    names, values = noise.read_raw(path)
    assert names == NAMES
    devices, total = noise.referred(names, values, 1)
    assert total == pytest.approx(1.3e-12)
    assert devices == pytest.approx({"r.xdut.xr2a.rbody": 0.3e-12, "rvcm": 0.4e-12,
                                     "m.xdut.xc2.xny_tail_in.msky130_fd_pr__nfet_01v8": 1.2e-12})
    groups = noise.grouped(devices, GROUPS)
    assert groups == pytest.approx({"resistors": 0.3e-12, "x2": 1.2e-12, "other": 0.4e-12})


def test_groups_take_each_device_once():
    devices = {"r.xdut.xr3.rbody": 3.0, "r.xdut.xr2a.rbody": 4.0, "m.xdut.xc2.x1.m": 2.0, "rload": 1.0}
    assert noise.grouped(devices, GROUPS) == pytest.approx({"resistors": 5.0, "x2": 2.0, "other": 1.0})
    swapped = {"r.xdut.xr3.rbody": 4.0, "r.xdut.xr2a.rbody": 3.0, "m.xdut.xc2.x1.m": 1.0, "rload": 2.0}
    assert noise.grouped(swapped, GROUPS) == pytest.approx({"resistors": 5.0, "x2": 1.0, "other": 2.0})


@pytest.mark.parametrize("change", ["value", "count", "flags", "values", "order"])
def test_garbled_plot_is_refused(tmp_path, change):
    text = raw_text(NAMES, ROWS)
    if change == "value":
        text = text.replace("\t4.8e-09\n", "\tnan?\n", 1)
    elif change == "count":
        text = text.replace(f"No. Variables: {len(NAMES)}", f"No. Variables: {len(NAMES) + 1}")
    elif change == "flags":
        text = raw_text(NAMES, ROWS, flags="complex")
    elif change == "values":
        text = text.split("Values:")[0]
    else:
        text = text.replace(" 1\t100000.0", " 3\t100000.0")
    path = tmp_path / "noise.raw"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_devices_that_do_not_add_up_are_refused():
    values = np.array(ROWS)
    values[1, NAMES.index("onoise_rvcm")] = 8e-9
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.referred(NAMES, values, 1)
    values[1, NAMES.index("onoise_rvcm")] = -4e-9
    with pytest.raises(noise.NoiseError, match="rvcm"):
        noise.referred(NAMES, values, 1)
    with pytest.raises(noise.NoiseError, match="onoise_spectrum"):
        noise.referred(NAMES[:-1], np.array(ROWS)[:, :-1], 1)


# RESONANCE

@pytest.mark.parametrize("net", [-2e-6, 3e-6])
def test_resonance_of_a_tank(net):
    inductance, capacitance = 0.12, 21e-12
    frequency = np.linspace(70e3, 130e3, 121)
    omega = 2 * math.pi * frequency
    admittance = net + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    found = noise.resonance(frequency, admittance.real, admittance.imag)
    assert found["frequency_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)), rel=1e-4)
    assert found["conductance"] == pytest.approx(net, rel=1e-9)
    assert found["tank_capacitance"] == pytest.approx(capacitance, rel=1e-3)


def test_zero_crossing_both_ways():
    assert noise.zero_crossing([0.3, 0.4], [2.0, -6.0]) == pytest.approx(0.325)
    assert noise.zero_crossing([0.3, 0.4], [-6.0, 2.0]) == pytest.approx(0.375)


@pytest.mark.parametrize("x, y", [([1, 2, 3], [1, 2, 3]), ([1, 2, 3], [1, -1, 1]), ([1, 2], [1, float("nan")]),
                                  ([1, 2], [1]), ([], [])])
def test_bad_crossing_is_refused(x, y):
    with pytest.raises(noise.NoiseError):
        noise.zero_crossing(x, y)


def test_falling_sweep_is_refused():
    with pytest.raises(noise.NoiseError, match="rise"):
        noise.resonance([3.0, 2.0, 1.0], [0, 0, 0], [-1.0, 0.5, 1.0])
