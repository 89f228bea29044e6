"""Disturb bench: OUT pulled to VSS and then to VDD through 1 kOhm in a settled run, and the recovery from each."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iccii_osc import measure, spice  # noqa: E402
from osc_run import EDGE, RELEASE, predicted_code, transient  # noqa: E402

PULL = 2e-6
RESISTANCE = "1k"
# The first pull comes once the wake-up has settled. The next one, and the end of the run, leave each
# recovery the 25-cycle budget and 10 more periods for its final value. Both pulls share one run to save
# a wake-up, so where the first recovery fails the second pull meets a run that has not settled.
FIRST = RELEASE + 300e-6
SPACING = 400e-6
PULLS = (("vss", "0"), ("vdd", "vdd"))


def pull_lines():
    """A bench switch for each pull: a conductance to the rail that ramps over EDGE."""
    lines = ["* DISTURBANCE"]
    for index, (name, rail) in enumerate(PULLS):
        on = FIRST + index * SPACING
        points = [0, 0, on, 0, on + EDGE, 1, on + PULL, 1, on + PULL + EDGE, 0]
        lines.append(f"VPULL_{name.upper()} pull_{name} 0 pwl({' '.join(f'{p:.6g}' for p in points)})")
        lines.append(f"BPULL_{name.upper()} out {rail} i = v(pull_{name}) * (v(out) - v({rail})) / {RESISTANCE}")
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/disturb"))
    _, vdd = spice.corner()

    # CODE
    untrimmed, code = predicted_code(folder, vdd)
    print(f"note: untrimmed {untrimmed / 1e3:.3f} kHz, code {code}")

    # DISTURBED RUN
    run = transient(folder, "disturb", code, FIRST + len(PULLS) * SPACING, vdd, pull_lines())
    try:
        frequency = measure.frequency(*measure.window(run["time"], run["out"], RELEASE, FIRST))
    except measure.MeasureError as error:
        frequency = measure.F_NOMINAL
        print(f"note: no settled oscillation before the first pull ({error}), so cycles are counted at 100 kHz")
    print(f"note: {frequency / 1e3:.3f} kHz before the first pull")

    for index, (name, _) in enumerate(PULLS):
        pulled = FIRST + index * SPACING
        released, end = pulled + PULL + EDGE, pulled + SPACING
        try:
            before = measure.final_vpp(*measure.window(run["time"], run["out"], max(RELEASE, pulled - SPACING), pulled), periods=10)
        except measure.MeasureError:
            before = None
        figures = measure.recovery(run["time"], run["out"], run["ready"], released, end, vdd, frequency, before)
        print(f"recovery_cycles = {figures['cycles']:.4g}")
        if figures["recovered"]:
            print(f"overshoot_pct = {figures['overshoot_pct']:.4g}")
            print(f"note: pull to {name.upper()}: {figures['cycles']:.2f} cycles, {figures['overshoot_pct']:.1f}% "
                  f"overshoot, {figures['final_vpp'] * 1e3:.1f} mVpp final")
        else:
            print(f"note: pull to {name.upper()}: no recovery within {figures['cycles']:.1f} cycles, "
                  f"{figures['reason']}")
        during = (run["time"] > released - PULL) & (run["time"] < released)
        print(f"note: pull to {name.upper()}: OUT {np.min(run['out'][during]):.3f} to "
              f"{np.max(run['out'][during]):.3f} V during the pull")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "disturb", (measure.MeasureError,))
