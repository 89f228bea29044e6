"""Trim bench: the best code of this corner, searched from the code that the bank's law predicts from the
core's passives."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iccii_osc import measure, spice, trim  # noqa: E402
from osc_run import passives, short_frequency  # noqa: E402

TARGET = 100e3


def error_pct(folder, code, vdd):
    return (short_frequency(folder, f"code{code}", code, vdd) / TARGET - 1.0) * 100


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim"))
    _, vdd = spice.corner()

    # STARTING CODE
    # The core's R3 and C2 at this corner take the place of an untrimmed transistor run.
    measured = passives(folder)
    code = trim.start_code(measured["r3_kohm"], measured["c2_pf"])
    print(f"note: R3 {measured['r3_kohm']:.3f} kOhm and C2 {measured['c2_pf']:.3f} pF predict code {code}")
    errors = {}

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
    spice.bench_main(main, "trim", (measure.MeasureError,))
