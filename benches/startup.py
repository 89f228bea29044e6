"""Start-up bench: the bias reference after power-down release and after supply ramps, and the
macro's oscillation and ready flag once each ramp is over."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iccii_osc import measure, spice  # noqa: E402

HARNESS = spice.ROOT / "benches" / "harness.spice"
# READY once rose twice on the 1 ms ramp at fast_hot, and only there, so that corner alone runs it.
SLOW_RAMP_CORNERS = ("fast_hot",)
TRIM = ["VT0 t0_src 0 0", "VT1 t1_src 0 0", "VT2 t2_src 0 {vdd}", "VT3 t3_src 0 {vdd}", "VT4 t4_src 0 0"]


def simulate(folder, name, supply, pd, stop, max_step=50e-9):
    body = "\n".join([supply, pd, *TRIM, f".include {HARNESS}"])
    control = ["save out ready vdd xdut.xbias.ns",
               f"tran 20n {stop:.4g} 0 {max_step:.4g}",
               f"wrdata {name}.dat v(out) v(ready) v(vdd) v(xdut.xbias.ns)"]
    spice.run(spice.deck(f"iccii_osc start-up, {name}", body, control), folder, name)
    return spice.read_wrdata(folder / f"{name}.dat", ["out", "ready", "vdd", "reference"])


def reference_start(run, start):
    """Time from start until the reference current (the voltage on its resistor) is within 10% of final."""
    final = run["reference"][-1]
    if final <= 0:
        raise measure.MeasureError("the reference never started")
    late = run["time"] >= start
    below = np.nonzero(run["reference"][late] < 0.9 * final)[0]
    if below.size == 0:
        return 0.0
    reached = measure.crossings(run["time"][late], run["reference"][late], 0.9 * final)
    reached = reached[reached > run["time"][late][below[-1]] - 1e-12]
    if reached.size == 0:
        raise measure.MeasureError("the reference is not within 10% of final at the end")
    return max(0.0, reached[0] - start)


def came_up(run, vdd, name):
    """Oscillation at the end of a supply ramp's run, and READY's edges over the whole run: a single
    rise that stays high prints ramp_ready_edges = 1."""
    problems = []
    tail = run["time"] >= run["time"][-1] - 100e-6
    frequency = measure.frequency(run["time"][tail], run["out"][tail])
    vpp = np.ptp(run["out"][tail])
    rises, falls = measure.edges_of(run["time"], run["ready"], 0.5 * vdd)
    if abs(frequency / measure.F_NOMINAL - 1) > 0.35:
        problems.append(f"{name}: frequency {frequency / 1e3:.1f} kHz")
    if not 0.1 <= vpp <= 0.5:
        problems.append(f"{name}: {vpp * 1e3:.0f} mVpp at the end")
    print(f"ramp_ready_edges = {rises.size + falls.size}")
    for edge, kind in sorted([(time, "rose") for time in rises] + [(time, "fell") for time in falls]):
        near = np.abs(run["time"] - edge) <= 5e-6
        print(f"note: {name} READY {kind} at {edge * 1e6:.1f} us, VDD {np.interp(edge, run['time'], run['vdd']):.3f} V, "
              f"OUT {np.ptp(run['out'][near]) * 1e3:.0f} mVpp around it")
    print(f"note: {name} ends at {vpp * 1e3:.0f} mVpp")
    return problems


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/startup"))
    corner, vdd = spice.corner()
    problems = []

    # POWER-DOWN RELEASE
    release = simulate(folder, "release", "VVDD vdd 0 {vdd}",
                       "VPD pd_src 0 pwl(0 {vdd} 4.9975u {vdd} 5.0025u 0)", 30e-6)
    print(f"start_us = {reference_start(release, 5e-6) * 1e6:.4f}")

    # SUPPLY RAMPS
    # The ramps count READY's edges and check the oscillation at the end, which 200 ns steps (50 a period)
    # resolve, so they are not held to the 50 ns of the wake runs.
    ramps = [("ramp_10us", 10e-6, 400e-6)]
    if corner in SLOW_RAMP_CORNERS:
        ramps.append(("ramp_1ms", 1e-3, 1.4e-3))
    for name, ramp, stop in ramps:
        run = simulate(folder, name, f"VVDD vdd 0 pwl(0 0 {ramp:.4g} {{vdd}})", "VPD pd_src 0 0", stop, 200e-9)
        if name == "ramp_10us":
            print(f"start_us = {reference_start(run, ramp) * 1e6:.4f}")
        problems += came_up(run, vdd, name)

    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
