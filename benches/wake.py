"""Wake bench: untrimmed frequency, then a wake-up at the code that the bank's law predicts."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iccii_osc import measure, spice  # noqa: E402
from osc_run import RELEASE, WAKE_STOP, predicted_code, transient  # noqa: E402

# A mismatch sample runs at the code that tt predicts, as a part trimmed by the bank's law for its process
# would, so it needs no untrimmed run of its own.
SAMPLE_CODE = 11


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/wake"))
    corner, vdd = spice.corner()

    # CODE
    # A fixed code checks the ends of the bank (code 0 at fast_hot, 31 at slow_cold).
    if os.environ.get("WAKE_CODE"):
        code = int(os.environ["WAKE_CODE"])
    elif os.environ.get("SIGNOFF_SEED"):
        code = SAMPLE_CODE
    else:
        try:
            untrimmed, code = predicted_code(folder, vdd)
        except measure.MeasureError as error:
            return not_working(f"no oscillation at the nominal code ({error})")
        print(f"freq_khz = {untrimmed / 1e3:.4f}")
        if corner == "tt" and code != SAMPLE_CODE:
            print(f"note: tt predicts code {code}, but the mismatch samples run at code {SAMPLE_CODE}")
    print(f"code = {code}")

    # WAKE-UP
    # A fixed code may run far from 100 kHz (74 kHz at code 0 at tt), so it keeps the longer run.
    stop = RELEASE + 720e-6 if os.environ.get("WAKE_CODE") else WAKE_STOP
    run = transient(folder, "wake", code, stop, vdd)
    try:
        figures = measure.wake(run["time"], run["out"], run["ready"], RELEASE, vdd)
    except measure.MeasureError as error:
        return not_working(f"the wake run gives no settled oscillation ({error})")

    # A part that ends with READY low is unusable whatever its amplitude, mismatch samples included.
    if run["ready"][-1] < 0.5 * vdd:
        return not_working("READY is low at the end of the wake run", figures["reasons"])

    period = 1.0 / (figures["freq_khz"] * 1e3)
    settled = run["time"] >= run["time"][-1] - 32 * period
    figures["idd_ua"] = float(np.mean(run["ivdd"][settled])) * 1e6
    kicked = run["time"] >= measure.crossings(run["time"], run["kick"], 0.5 * vdd)[0]
    _, peaks = measure.half_cycles(run["time"][kicked], run["out"][kicked])
    figures["overshoot_pct"] = (peaks.max() / (figures["vpp_mv"] * 1e-3) - 1.0) * 100
    print(f"note: {figures['freq_khz']:.3f} kHz at code {code}")
    for name in ("function_ok", "wake_cycles", "vpp_mv", "thd_dbc", "idd_ua", "overshoot_pct"):
        print(f"{name} = {figures[name]:.6g}")
    for reason in figures["reasons"]:
        print(f"note: {reason}")
    return 0


def not_working(why, reasons=()):
    """The macro does not do its job: function_ok is 0 and no other figure of the run is printed."""
    print("function_ok = 0")
    for reason in (why, *reasons):
        print(f"note: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
