"""Trim points bench: the frequency at a few fixed codes, and the core's resistor and capacitor at this corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iccii_osc import measure, spice, trim  # noqa: E402
from osc_run import passives, short_frequency  # noqa: E402

CODES = (0, 16, 31)


def codes_asked():
    """Codes from TRIM_POINTS (commas between them), or the bank's ends and middle."""
    text = os.environ.get("TRIM_POINTS", "")
    if not text.strip():
        return CODES
    try:
        codes = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise ValueError(f"TRIM_POINTS must be codes with commas between them, not {text!r}") from None
    for code in codes:
        trim.share(code)
    return codes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/trim_points"))
    _, vdd = spice.corner()
    codes = codes_asked()

    # PASSIVES
    for name, value in passives(folder).items():
        print(f"{name} = {value:.6g}")

    # FREQUENCY AT EACH CODE
    # As the trim bench reads it
    for code in codes:
        try:
            frequency = short_frequency(folder, f"code{code}", code, vdd)
        except measure.MeasureError as error:
            print(f"note: code {code} gives no frequency ({error})")
            continue
        print(f"freq_khz_code{code} = {frequency / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "trim points")
