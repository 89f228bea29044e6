"""Model bench: the model's wake-up from this corner's block figures, against the transistors' own wake run."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iccii_osc import measure, model, spice, trim  # noqa: E402
from osc_run import RELEASE, WAKE_STOP, passives, predicted_code, transient  # noqa: E402

BENCHES = spice.ROOT / "benches"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
ICCII_FIGURES = ("alpha", "beta", "lag_x_deg", "lag_z_deg", "gz_us")
REG_FIGURES = ("detector_gain", "amp_target_mvpp", "preset_pct", "arm_us", "amp_mv_275", "amp_mv_325")
CHAR_LOAD = "rload x_load vcm 63.7k"
STEP_AT = 180e-6
STEP_CURRENT = 10e-9

# Each conveyor's X node as the core loads it. The banks' spare pins go to VCM, so one bank is the
# load of x1 alone and the other gives node d its companions alone.
BANK_PINS = "load_t0 load_t1 load_t2 load_t3 load_t4 vdd 0"
LOADS = {
    1: [f"xload_bank vcm x_load {BANK_PINS} vcm trim_bank"],
    2: ["xload_r3 x_load vcm 0 sky130_fd_pr__res_high_po w=0.35 l=63.07",
        f"xload_bank vcm vcm {BANK_PINS} x_load trim_bank"],
    3: ["xload_r4 x_load vcm 0 sky130_fd_pr__res_high_po w=0.35 l=86.06",
        "rload_spec x_load 0 {rload}",
        "cload_spec x_load 0 {cload}"],
}


def figures_of(log, names, source):
    """The last value printed under each name, or SimulationError for one that is missing or not a number."""
    printed = dict(FIGURE.findall(log))
    values = {}
    for name in names:
        if name not in printed:
            raise spice.SimulationError(f"{source}: {name} was not printed")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise spice.SimulationError(f"{source}: {name} = {printed[name]} is not a number") from None
    return values


def block_deck(path, replace=None, control=None):
    """A block bench's text on this corner's models and cells, with its own includes dropped, one
    line replaced by others, or its control section replaced."""
    lines = path.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include cells/")]
    if replace is not None:
        old, new = replace
        found = [i for i, line in enumerate(body) if line.strip() == old]
        if len(found) != 1:
            raise spice.SimulationError(f"{path.name}: expected one line '{old}', found {len(found)}")
        body[found[0]:found[0] + 1] = new
    if control is not None:
        body = body[:body.index(".control")] + [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join([lines[0], *spice.header_lines(), *body]) + "\n"


def first(times, why):
    if len(times) == 0:
        raise spice.SimulationError(f"ready_char: {why}")
    return float(times[0])


def ready_figures(folder, vdd, target_mvpp):
    """READY's path in reg_char's circuit driven at the loop's target: AMP and the detector reading at
    the kick, AMP's clamp, READY's window before and after it rises, the filter time, and AMP's time
    constant from a 10 nA step drawn from AMP once READY is high."""
    names = ["amp", "ampref", "ready", "ok", "thhi", "thlo", "winb", "reading"]
    control = [f"tran 20n {STEP_AT + 80e-6:.4g} 0 20n",
               "let reading = v(xreg.detp) - v(xreg.rephi) - v(xreg.detl) + v(xreg.replo)",
               "wrdata ready_char.dat v(amp) v(ampref) v(ready) v(ok) v(xcmp.thhi) v(xcmp.thlo) v(xcmp.winb) reading"]
    # The drive is the corner's own target, because at slow_cold 300 mVpp leaves AMP above READY's window.
    drive = (".param mvpp=300 delta=0.063 f0=100k", [f".param mvpp={target_mvpp:.1f} delta=0.063 f0=100k"])
    text = block_deck(BENCHES / "reg_char.sp", drive, control)
    step = [f"istep amp 0 pwl(0 0 {STEP_AT:.6g} 0 {STEP_AT + 20e-9:.6g} {STEP_CURRENT:.4g})",
            ".save v(xcmp.thhi) v(xcmp.thlo) v(xcmp.winb) v(ok)"]
    text = text.replace("\n.control\n", "\n" + "\n".join(step) + "\n.control\n", 1)
    spice.run(text, folder, "ready_char")
    run = spice.read_wrdata(Path(folder) / "ready_char.dat", names)
    time, amp = run["time"], run["amp"] - run["ampref"]

    kick = first(measure.crossings(time, run["ok"], 0.5 * vdd), "ok never rises")
    rise = first(measure.crossings(time, run["ready"], 0.5 * vdd), "READY never rises")
    if rise >= STEP_AT:
        raise spice.SimulationError(f"ready_char: READY rises at {rise * 1e6:.1f} us, after AMP's step")
    entries = measure.crossings(time, run["winb"], 0.5 * vdd, rising=False)
    entry = first(entries[entries < rise][-1:], "the window is never entered before READY rises")

    def mean(values, start, stop):
        return float(values[(time >= start) & (time <= stop)].mean())

    above = mean(run["thhi"] - run["ampref"], entry, rise - 1e-6)
    below = mean(run["ampref"] - run["thlo"], entry, rise - 1e-6)
    widened = 0.5 * mean(run["thhi"] - run["thlo"], rise + 5e-6, STEP_AT)

    # STEP RESPONSE OF AMP
    before = mean(amp, STEP_AT - 10e-6, STEP_AT)
    after = mean(amp, STEP_AT + 60e-6, STEP_AT + 80e-6)
    moved = time > STEP_AT
    level = before + (1 - math.exp(-1)) * (after - before)
    reached = first(measure.crossings(time[moved], amp[moved], level, rising=False), "AMP does not follow its step")
    return {"amp_at_kick": float(np.interp(kick, time, amp)),
            "reading_at_kick": float(np.interp(kick, time, run["reading"])),
            "amp_clamp": float(amp[time > kick].max()),
            "ready_window_above": above, "ready_window_below": below,
            "ready_hysteresis": widened - 0.5 * (above + below), "ready_filter_time": rise - entry, "amp_time_constant": reached - STEP_AT}


def control_sections(path, names):
    """The named sections of a deck's control block, each from its capitals comment to the next."""
    lines = path.read_text().splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    kept, keep = [], False
    for line in control:
        if line.startswith("* ") and line[2:].strip().isupper():
            keep = line[2:].strip() in names
        if keep:
            kept.append(line)
    missing = [name for name in names if f"* {name}" not in kept]
    if missing:
        raise spice.SimulationError(f"{path.name}: no control section {', '.join(missing)}")
    return kept


def mos_table(folder, gates):
    """The triode MOS's conductance at 5 mV against its gate, on a copy of the cell's own device line
    with its source at VCM and its well at VCM, as AMID holds it when node a is still."""
    found = [line for line in (spice.ROOT / "cells" / "amp_reg.spice").read_text().splitlines()
             if line.split()[:1] == ["XMR"]]
    if len(found) != 1:
        raise spice.SimulationError(f"amp_reg: expected one XMR line, found {len(found)}")
    device = found[0].split("$")[0].split()[5:]
    body = ["vvcm vcm 0 {vcm}", "vdrain drain vcm 0.005", "vgate gate 0 0",
            f"xmos drain gate vcm vcm {' '.join(device)}"]
    control = ["set num_threads=1", f"dc vgate {gates[0]:.4g} {gates[-1]:.4g} {gates[1] - gates[0]:.4g}",
               "let siemens = -i(vdrain) / 0.005", "wrdata mos_table.dat siemens", ".endc", ".end"]
    text = "\n".join(["triode MOS conductance", *spice.header_lines(), *body, ".control", *control]) + "\n"
    spice.run(text, folder, "mos_table")
    data = np.loadtxt(Path(folder) / "mos_table.dat", ndmin=2)
    if data.shape != (len(gates), 2) or not np.allclose(data[:, 0], gates, atol=1e-6):
        raise spice.SimulationError(f"mos_table: {data.shape[0]} points, {len(gates)} expected")
    if not np.all(data[:, 1] > 0):
        raise spice.SimulationError("mos_table: a conductance is not positive")
    return {"mos_gate_voltages": tuple(float(v) for v in data[:, 0]),
            "mos_conductances": tuple(float(g) for g in data[:, 1])}


def conveyor_figures(folder, k, code, vdd):
    pins = [f"vload_t{bit} load_t{bit} 0 {level * vdd:.4g}" for bit, level in enumerate(trim.bits(code))]
    load = LOADS[k] + (pins if k in (1, 2) else [])

    # The large-signal sweep and the distortion transient give no figure of the model.
    path = BENCHES / "iccii_char.sp"
    control = ["save all", *control_sections(path, ("SMALL SIGNAL", "Z OUTPUT CONDUCTANCE"))]
    text = block_deck(path, (CHAR_LOAD, load), control)
    log = spice.run(text, folder, f"iccii_char_x{k}")
    return figures_of(log, ICCII_FIGURES, f"iccii_char_x{k}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    _, vdd = spice.corner()

    # UNTRIMMED RUN AND CODE
    _, code = predicted_code(folder, vdd)
    print(f"code = {code}")

    # BLOCK FIGURES
    # The core's resistors and capacitors scale from the model's component values as R3 and C2 do here.
    measured = passives(folder)
    resistor_scale = measured["r3_kohm"] * 1e3 / model.COMPONENTS["r3"]
    capacitor_scale = measured["c2_pf"] * 1e-12 / model.COMPONENTS["c2"]
    conveyors = {k: conveyor_figures(folder, k, code, vdd) for k in model.CONVEYORS}
    log = spice.run(block_deck(BENCHES / "reg_char.sp"), folder, "reg_char")
    regulator = figures_of(log, REG_FIGURES, "reg_char")
    ready = ready_figures(folder, vdd, regulator["amp_target_mvpp"])
    mos = mos_table(folder, model.LOOP_DEFAULTS["mos_gate_voltages"])
    for k, figures in conveyors.items():
        print("note: X{} alpha {alpha:.5f}, beta {beta:.5f}, lags {lag_x_deg:.3f} and {lag_z_deg:.3f} deg, "
              "Z {gz_us:.4f} uS".format(k, **figures))
    print(f"note: passives R3 {measured['r3_kohm']:.3f} kOhm and C2 {measured['c2_pf']:.3f} pF, "
          f"scales {resistor_scale:.4f} and {capacitor_scale:.4f} of the model's values")
    print("note: reg_char preset {preset_pct:.2f}%, arming {arm_us:.2f} us, target {amp_target_mvpp:.1f} mVpp"
          .format(**regulator))
    print("note: ready_char AMP {amp_at_kick:.3f} V at the kick, clamp {amp_clamp:.3f} V, window +{ready_window_above:.4f} "
          "and -{ready_window_below:.4f} V, hysteresis {ready_hysteresis:.4f} V, filter {ready_filter_time:.3e} s, AMP tau {amp_time_constant:.3e} s"
          .format(**ready))

    # TRANSISTOR WAKE-UP
    run = transient(folder, "wake", code, WAKE_STOP, vdd)
    tran = measure.wake(run["time"], run["out"], run["ready"], RELEASE, vdd)
    kicks = measure.crossings(run["time"], run["kick"], 0.5 * vdd)
    if kicks.size == 0:
        raise spice.SimulationError("wake: the kick never fires")
    kick_delay = float(kicks[0]) - RELEASE

    # MODEL
    params = model.nominal_parameters(code, iccii_char=conveyors, reg_char=regulator,
                                      resistor_scale=resistor_scale, capacitor_scale=capacitor_scale)
    params.update(ready, **mos, kick_delay=kick_delay)
    if params["arm_delay"] < 0:
        # The loop is armed before the kick (fast_hot), so the model's loop runs from the kick.
        print(f"note: arming {params['arm_delay'] * 1e6:.2f} us after the kick is taken as 0")
        params["arm_delay"] = 0.0
    params["amp_offset_at_kick"] = params.pop("amp_at_kick")
    params.pop("reading_at_kick")
    (folder / "model_params.json").write_text(json.dumps({"code": code, "params": params}, indent=1) + "\n")
    figures = model.wake(params)
    margin = model.loop_margin(params)

    print(f"kick_us = {kick_delay * 1e6:.4g}")
    print(f"model_wake_cycles = {figures['wake_cycles']:.6g}")
    print(f"tran_wake_cycles = {tran['wake_cycles']:.6g}")
    print(f"model_freq_khz = {figures['freq_khz']:.6g}")
    print(f"tran_freq_khz = {tran['freq_khz']:.6g}")
    print(f"model_vpp_mv = {figures['vpp_mv']:.6g}")
    print(f"tran_vpp_mv = {tran['vpp_mv']:.6g}")
    print(f"loop_pm_deg = {margin['phase_margin_deg']:.4g}")
    print(f"loop_fc_khz = {margin['crossover_hz'] / 1e3:.4g}")
    for reason in figures["reasons"]:
        print(f"note: model: {reason}")
    for reason in tran["reasons"]:
        print(f"note: transistors: {reason}")
    if not (figures["wake_cycles"] > 0 and tran["wake_cycles"] > 0):
        print("note: no wake-up count on one side, so wake_error_pct is not printed")
        return 1
    error = 100 * (figures["wake_cycles"] - tran["wake_cycles"]) / tran["wake_cycles"]
    print(f"wake_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "model", (measure.MeasureError,))
