"""THD against the trim code, from wake runs at fixed codes (make thd-codes)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iccii_osc import datasheet  # noqa: E402
from iccii_osc.datasheet import SheetError  # noqa: E402

LIMIT = -36
STRETCH = -46


def read_run(folder, corner):
    """The code and THD of one signoff sim folder of the wake bench, or the code and None where the run
    printed no THD (a part that did not work)."""
    log = Path(folder) / "spec" / "wake" / corner / "command.log"
    if not log.is_file():
        raise SheetError(f"{folder}: no wake run at {corner} ({log} is missing)")
    text = log.read_text()
    code = int(datasheet.printed(text, "code"))
    if "thd_dbc = " not in text:
        return code, None
    return code, datasheet.printed(text, "thd_dbc")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="signoff sim output folders, one for each code")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "thd_codes.png")
    args = parser.parse_args()

    points = {}
    for folder in args.runs:
        code, thd = read_run(folder, args.corner)
        if code in points:
            raise SheetError(f"code {code} is given twice")
        points[code] = thd
    print("| Code | THD (dBc) |")
    print("|---|---|")
    for code in sorted(points):
        print(f"| {code} | {'no oscillation or READY' if points[code] is None else f'{points[code]:.1f}'} |")
    drawn = sorted(code for code in points if points[code] is not None)
    if not drawn:
        raise SheetError("no run printed a THD")

    figure, axes = plt.subplots(figsize=(4.5, 2.8), dpi=90)
    axes.plot(drawn, [points[code] for code in drawn], marker="o")
    axes.axhline(LIMIT, color="tab:red", linewidth=0.8, label="limit")
    axes.axhline(STRETCH, color="tab:gray", linewidth=0.8, linestyle="--", label="stretch goal")
    axes.set_xlabel("trim code")
    axes.set_ylabel("THD (dBc)")
    axes.set_xlim(-1, 32)
    axes.set_title(f"THD over 32 settled cycles, {args.corner}", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SheetError as error:
        print(f"thd_plot: {error}", file=sys.stderr)
        sys.exit(1)
