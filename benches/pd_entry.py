"""Power-down entry bench: PD raised in a settled run, and the time to READY low and to the power-down current."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iccii_osc import measure, spice, trim  # noqa: E402
from osc_run import RELEASE, transient  # noqa: E402

POWER_DOWN = RELEASE + 250e-6
AFTER = 100e-6
LIMIT = 100e-9
# The supplies' currents are read as a meter would, over 2 us, because the trapezoidal rule leaves a
# ringing of a few uA on them that flips sign at every step.
AVERAGE = 2e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/pd_entry"))
    _, vdd = spice.corner()
    # The nominal code, because the entry does not depend on the trim and a prediction costs a run. Steps
    # of 200 ns gave the same current as 50 ns within 1%.
    run = transient(folder, "pd_entry", trim.NOMINAL_CODE, POWER_DOWN + AFTER, vdd, power_down=POWER_DOWN,
                    max_step=200e-9)
    time = run["time"]

    # SETTLED BEFORE THE ENTRY
    before = time < POWER_DOWN
    if run["ready"][before][-1] < 0.5 * vdd:
        print("note: READY is low before PD rises, so the run had not settled")
        return 1
    active = np.mean(run["ivdd"][(time > POWER_DOWN - 20e-6) & before])
    print(f"note: {active * 1e6:.2f} uA from VDD before PD rises")

    # READY
    falls = measure.crossings(time, run["ready"], 0.5 * vdd, rising=False)
    falls = falls[falls > POWER_DOWN]
    if falls.size == 0:
        print("note: READY stays high after PD rises")
        return 1
    print(f"pd_ready_low_us = {(falls[0] - POWER_DOWN) * 1e6:.4g}")

    # CURRENT
    # VCM's source may sink as well as source, so each supply's current counts at its magnitude.
    current = sum(np.abs(measure.moving_average(time, run[name], AVERAGE)) for name in ("ivdd", "ivcm"))
    print(f"pd_current_us = {(measure.stays_below(time, current, LIMIT, POWER_DOWN) - POWER_DOWN) * 1e6:.4g}")
    print(f"pd_end_na = {current[time >= time[-1] - 20e-6].mean() * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "pd entry", (measure.MeasureError,))
