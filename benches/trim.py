"""Trim bench: the best code of this corner, searched from the code that the bank's law predicts."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iccii_osc import measure, spice, trim  # noqa: E402
from osc_run import RELEASE, transient  # noqa: E402

TARGET = 100e3


def error_pct(folder, code, vdd):
    run = transient(folder, f"code{code}", code, RELEASE + 150e-6, vdd)
    keep = run["time"] > RELEASE + 50e-6
    return (measure.frequency(run["time"][keep], run["out"][keep]) / TARGET - 1.0) * 100


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    _, vdd = spice.corner()
    errors = {trim.NOMINAL_CODE: error_pct(folder, trim.NOMINAL_CODE, vdd)}
    code = trim.predict(trim.NOMINAL_CODE, TARGET * (1 + errors[trim.NOMINAL_CODE] / 100))

    # STEP UNTIL THE ERROR CHANGES SIGN
    # G1 rises with the code, so a low frequency steps the code up.
    for _ in range(len(trim.CODES)):
        if code not in errors:
            errors[code] = error_pct(folder, code, vdd)
        step = 1 if errors[code] < 0 else -1
        neighbour = code + step
        if neighbour not in trim.CODES:
            break
        if neighbour not in errors:
            errors[neighbour] = error_pct(folder, neighbour, vdd)
        if (errors[neighbour] < 0) != (errors[code] < 0):
            break
        code = neighbour
    best = min(errors, key=lambda one: abs(errors[one]))
    for one in sorted(errors):
        print(f"note: code {one} gives {errors[one]:+.3f}%")
    print(f"best_code = {best}")
    print(f"freq_error_pct = {errors[best]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
