"""Noise bench: the noise current into node a near 100 kHz, by source, with the core held at zero net excess."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iccii_osc import model, noise, spice, trim  # noqa: E402

CODE = 11  # the code of the tt wake run
HOLDS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7)
SWEEP_POINTS, SWEEP_START, SWEEP_STOP = 121, 70e3, 130e3
BOLTZMANN = 1.380649e-23
CHECK_RESISTOR = "XRCHECK rcheck 0 0 sky130_fd_pr__res_high_po w=0.35 l=63.07"  # R3's geometry
CHECK_CURRENT = 1e-6
GROUPS = (("x1", "xdut.xc1."), ("x2", "xdut.xc2."), ("x3", "xdut.xc3."),
          ("resistors", ("xdut.xr2a.", "xdut.xr2b.", "xdut.xr3.", "xdut.xr4.", "xdut.xtrim.", "xdut.xkick.xr4s.")),
          ("mos", "xdut.xreg.xmr."),
          ("bias", "xdut.xbias."))
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def body(vdd, hold):
    # The hold node is forced through 1 GH, a short at DC and an open near 100 kHz, so the MOS sits at the
    # chosen conductance while the regulator and the gate divider still load the node as in the macro.
    lines = ["VVDD vdd 0 {vdd}", "VPD pd_src 0 0"]
    lines += [f"VT{bit} t{bit}_src 0 {level * vdd:.4g}" for bit, level in enumerate(trim.bits(CODE))]
    lines += [f".include {spice.ROOT / 'benches' / 'harness.spice'}",
              "ITEST 0 xdut.a dc 0 ac 1",
              f"VHOLD hold_src 0 {hold:.6g}",
              "LHOLD hold_src xdut.xreg.hold 1e9",
              f"ICHECK 0 rcheck dc {CHECK_CURRENT:.3g} ac 1",
              CHECK_RESISTOR]
    return "\n".join(lines)


def excess_sweep(folder, vdd):
    """Node a's resonance at each hold voltage and with the MOS off (the gate at VDD)."""
    holds = (*HOLDS, vdd)
    control = ["set appendwrite",
               f"foreach hold {' '.join(f'{hold:.6g}' for hold in holds)}",
               "  alter vhold dc=$hold",
               f"  ac lin {SWEEP_POINTS} {SWEEP_START:.6g} {SWEEP_STOP:.6g}",
               "  let admittance = 1/v(xdut.a)",
               "  let admittance_real = real(admittance)",
               "  let admittance_imag = imag(admittance)",
               "  wrdata excess.dat admittance_real admittance_imag",
               "end"]
    path = folder / "excess.dat"
    path.unlink(missing_ok=True)
    spice.run(spice.deck("iccii_osc node a admittance against the hold voltage", body(vdd, HOLDS[0]), control),
              folder, "excess")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (len(holds) * SWEEP_POINTS, 4):
        raise spice.SimulationError(f"excess: {data.shape} values, {(len(holds) * SWEEP_POINTS, 4)} expected")
    runs = data.reshape(len(holds), SWEEP_POINTS, 4)
    return {hold: noise.resonance(run[:, 0], run[:, 1], run[:, 3]) for hold, run in zip(holds, runs)}


def noise_run(folder, vdd, hold, frequency):
    control = [f"noise v(xdut.a) itest lin 3 {frequency - 1e3:.6g} {frequency + 1e3:.6g} 1",
               "setplot noise1",
               "set filetype=ascii",
               "write noise_a.raw",
               "op",
               "let check_ohm = v(rcheck)/" + f"{CHECK_CURRENT:.3g}",
               "print check_ohm",
               f"noise v(rcheck) icheck lin 3 {frequency - 1e3:.6g} {frequency + 1e3:.6g} 1",
               "* The integrated plot of this analysis is now current, and its spectra are the plot before it.",
               "setplot previous",
               "let check_density = inoise_spectrum[1]",
               "print check_density"]
    log = spice.run(spice.deck("iccii_osc noise into node a at zero net excess", body(vdd, hold), control),
                    folder, "noise")
    names, values = noise.read_raw(folder / "noise_a.raw")
    if values.shape[0] != 3:
        raise spice.SimulationError(f"noise: {values.shape[0]} points, 3 expected")
    devices, total = noise.referred(names, values, 1)

    printed = dict(PRINTED.findall(log))
    temperatures = TEMPERATURE.findall(log)
    try:
        resistance, density = float(printed["check_ohm"]), float(printed["check_density"])
        kelvin = float(temperatures[-1]) + 273.15
    except (KeyError, IndexError, ValueError):
        raise spice.SimulationError("noise: the resistor check or the temperature was not printed") from None
    ratio = density ** 2 * resistance / (4 * BOLTZMANN * kelvin)
    return devices, total, ratio, resistance


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/noise"))
    folder.mkdir(parents=True, exist_ok=True)
    corner, vdd = spice.corner()

    # HOLD VOLTAGE FOR ZERO NET EXCESS
    sweep = excess_sweep(folder, vdd)
    held = noise.zero_crossing(HOLDS, [sweep[hold]["conductance"] for hold in HOLDS])
    frequency = float(np.interp(held, HOLDS, [sweep[hold]["frequency_hz"] for hold in HOLDS]))
    tank = float(np.interp(held, HOLDS, [sweep[hold]["tank_capacitance"] for hold in HOLDS]))

    # NOISE AND RESISTOR CHECK
    devices, total, ratio, resistance = noise_run(folder, vdd, held, frequency)
    groups = noise.grouped(devices, GROUPS)
    conveyors = math.sqrt(sum(groups[f"x{k}"] ** 2 for k in model.CONVEYORS))

    print(f"code = {CODE}")
    print(f"hold_v = {held:.4f}")
    print(f"noise_freq_khz = {frequency / 1e3:.4f}")
    print(f"mos_settled_us = {-sweep[vdd]['conductance'] * 1e6:.4f}")
    print(f"tank_pf = {tank * 1e12:.4f}")
    print(f"in_total_pa = {total * 1e12:.4f}")
    print(f"in_conveyors_pa = {conveyors * 1e12:.4f}")
    for name in (*(f"x{k}" for k in model.CONVEYORS), "resistors", "mos", "bias", "other"):
        print(f"in_{name}_pa = {groups[name] * 1e12:.4f}")
    print(f"res_thermal_ratio = {ratio:.5f}")
    print(f"note: res_high_po check: {resistance / 1e3:.2f} kOhm, noise over 4kT/R {ratio:.5f}")
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:8]:
        print(f"note: {device} {value * 1e12:.3f} pA/sqrt(Hz) into node a")

    # PHASE NOISE ESTIMATE
    if corner == "tt":
        estimate = model.phase_noise(model.nominal_parameters(CODE), total)
        for offset, value in zip(("1k", "10k"), estimate["dbc_per_hz"]):
            print(f"pn_estimate_{offset}_dbc_hz = {value:.2f}")
        print("note: pn_estimate is the model's linear time-invariant estimate from this density and the tt block "
              "figures, since ngspice has no periodic noise analysis")
    else:
        print(f"note: no phase-noise estimate at {corner}, as the model's block figures are those of tt")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "noise")
