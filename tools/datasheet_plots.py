import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from iccii_osc import datasheet, spice  # noqa: E402
from iccii_osc.datasheet import SheetError  # noqa: E402
from osc_run import RELEASE  # noqa: E402

DPI = 90
WAKE_SHOWN = 200e-6
LIMITS = ROOT / "signoff" / "iccii_osc.limits.toml"
TABLE = [  # label, rows, unit, digits
    ("Untrimmed frequency, code 9", ["freq_untrimmed"], "kHz", 2),
    ("Frequency error at the best code", ["freq_trimmed"], "%", 2),
    ("Wake-up, release to settled with READY high", ["wake_cycles"], "cycles", 1),
    ("Output amplitude", ["amplitude", "amplitude_mismatch"], "mVpp", 1),
    ("THD, 32 settled cycles", ["thd", "thd_mismatch"], "dBc", 1),
    ("Active supply current", ["idd_active"], "uA", 1),
    ("Power-down current, VDD and VCM", ["idd_pd"], "nA", 2),
    ("Phase margin, every feedback loop", ["stability"], "deg", 1),
    ("Bias start-up after release or a ramp", ["startup"], "us", 2),
    ("READY rises once on a supply ramp", ["ramp_ready"], "", 0),
]


def run_name(folder, given):
    if given:
        return given
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=folder, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise SheetError(f"{folder} is in no git checkout, so give the run's name with --run") from None
    return f"sign-off run of commit {commit}"


def source_of(bench_folder):
    extracted, schematic = datasheet.extracted_cells((bench_folder / "cells.spice").read_text())
    if not extracted:
        return "schematic"
    return f"{' and '.join(extracted)} extracted, other blocks schematic"


def limits():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["name"]: row for row in rows}


def saved(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return target


def tt_wake(build):
    """The tt wake run's folder and its waveforms."""
    folder = build / "spec" / "wake" / "tt"
    return folder, spice.read_wrdata(folder / "wake.dat", ["out", "ready", "ivdd", "kick"])


# WAKE-UP

def plot_wake(build, run, target):
    folder, wave = tt_wake(build)
    code = int(datasheet.printed((folder / "command.log").read_text(), "code"))
    shown = wave["time"] <= WAKE_SHOWN
    time_us = wave["time"][shown] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 3.6), dpi=DPI,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time_us, wave["out"][shown], linewidth=0.6)
    top.set_ylabel("OUT (V)")
    bottom.plot(time_us, wave["ready"][shown], color="tab:red", linewidth=0.8)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time (us), PD released at 1 us")
    top.set_title(f"Wake-up at tt, code {code}, first {WAKE_SHOWN * 1e6:.0f} us of the wake run\n"
                  f"{source_of(folder)}, {run}", fontsize=8)
    return saved(figure, target)


# SPECTRUM

def plot_spectrum(build, run, target):
    folder, wave = tt_wake(build)
    # Resample at 256 points a period, because at the bench's 64 the simulator's step aliases into lines near -92 dBc.
    frequency, level = datasheet.spectrum(wave["time"], wave["out"], points_per_period=256)
    orders = datasheet.harmonics(level)
    keep = frequency <= 1.05e6
    figure, axes = plt.subplots(figsize=(6.5, 3.0), dpi=DPI)
    axes.plot(frequency[keep] / 1e3, level[keep], linewidth=0.7)
    for order, value in orders.items():
        if order > 1 and value > -115:
            where = (order * frequency[datasheet.SETTLED] / 1e3, value)
            axes.annotate(f"{value:.0f}", where, textcoords="offset points", xytext=(0, 4), ha="center", fontsize=7)
    axes.set_ylim(-130, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBc)")
    axes.grid(alpha=0.3)
    axes.set_title(f"Spectrum of OUT at tt, last 32 cycles of the wake run, "
                   f"THD {datasheet.distortion(orders):.1f} dBc\n"
                   f"{source_of(folder)}, {run}", fontsize=8)
    return saved(figure, target)


# AMPLITUDE AND THD

def plot_spread(build, run, target):
    values = datasheet.read_values(build / "spec" / "values.csv",
                                   ["amplitude", "amplitude_mismatch", "thd", "thd_mismatch"])
    rows = limits()
    count = rows["amplitude_mismatch"]["samples"]
    labels = [*datasheet.CORNERS, *(f"s{number}" for number in range(1, count + 1))]
    figure, panels = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=DPI)
    for axes, (corner_row, sample_row, unit) in zip(panels, [("amplitude", "amplitude_mismatch", "mVpp"),
                                                              ("thd", "thd_mismatch", "dBc")]):
        at = dict(values[corner_row])
        corners = [at.get(name, np.nan) for name in datasheet.CORNERS]
        samples = {datasheet.sample_number(where): value for where, value in values[sample_row]}
        sampled = [samples.get(number, np.nan) for number in range(1, count + 1)]
        axes.plot(range(3), corners, "o", color="tab:blue", label="corners")
        axes.plot(range(3, 3 + count), sampled, "s", color="tab:green", label="tt mismatch samples")
        for bound in ("min", "max"):
            if bound in rows[corner_row]:
                axes.axhline(rows[corner_row][bound], color="tab:red", linestyle="--", linewidth=0.8,
                             label="limit" if bound == "max" else None)
        if corner_row == "thd":
            axes.axhline(rows["thd_stretch"]["max"], color="tab:orange", linestyle=":", linewidth=0.8,
                         label="stretch goal")
        low = axes.get_ylim()[0]
        for index, value in enumerate(corners + sampled):
            if np.isnan(value):
                axes.plot(index, low, "x", color="black", label="no figure")
        axes.set_xticks(range(len(labels)), labels, rotation=60, fontsize=7)
        axes.set_ylabel(f"{rows[corner_row]['about'].split(',')[0]} ({unit})", fontsize=8)
        axes.grid(alpha=0.3)
    panels[1].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"Amplitude and THD at the corners and in the tt mismatch run\n"
                    f"{source_of(build / 'spec' / 'wake' / 'tt')}, {run}", fontsize=8)
    return saved(figure, target)


# CHARACTERISTICS AND TIMING TABLES

def characteristics(builds):
    lines = ["| Parameter | Min | Typ | Max | Unit | Corners | Samples | Netlist | Run folder |", "|---" * 9 + "|"]
    for label, names, unit, digits in TABLE:
        found = False
        for build in builds:
            path = build / "spec" / "values.csv"
            present = datasheet.read_netlists(path)
            if names[0] not in present:
                continue
            spread = datasheet.spread(*datasheet.read_values(path, names).values())
            shown = ["" if spread[key] is None else f"{spread[key]:.{digits}f}" for key in ("min", "typ", "max")]
            lines.append(f"| {label} | {' | '.join(shown)} | {unit} | {spread['corners']} | {spread['samples']} "
                         f"| {present[names[0]]} | {build.name} |")
            found = True
        if not found:
            raise SheetError(f"no run holds {names[0]}")
    return "\n".join(lines)


def timing(build):
    lines = ["| Run | Code | Kick after release | READY after release | Wake-up | Overshoot after the kick "
             "| Supply current |", "|---" * 7 + "|"]
    def order(folder):
        number = datasheet.sample_number(folder.name.replace("_sample_", " sample "))
        return (1, number) if number else (0, datasheet.CORNERS.index(folder.name))

    for folder in sorted((build / "spec" / "wake").iterdir(), key=order):
        log = (folder / "command.log").read_text()
        if datasheet.printed(log, "function_ok") != 1:
            lines.append(f"| {folder.name} | | | | function_ok 0 | | |")
            continue
        vdd = datasheet.header_supply((folder / "header.spice").read_text())
        wave = spice.read_wrdata(folder / "wake.dat", ["out", "ready", "ivdd", "kick"])
        found = datasheet.wake_timing(wave["time"], wave["ready"], wave["kick"], vdd, RELEASE)
        printed = {name: datasheet.printed(log, name) for name in ("code", "wake_cycles", "overshoot_pct", "idd_ua")}
        if found["ready_rises"] != 1:
            raise SheetError(f"{folder}: READY rises {found['ready_rises']} times")
        name = folder.name.replace("tt_sample_", "tt, sample ")
        lines.append(f"| {name} | {printed['code']:.0f} | {found['kick_us']:.2f} us | {found['ready_us']:.1f} us "
                     f"| {printed['wake_cycles']:.2f} cycles | {printed['overshoot_pct']:.1f}% "
                     f"| {printed['idd_ua']:.1f} uA |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("build", nargs="?", default="build/signoff/iccii_osc", help="signoff's folder of the macro")
    parser.add_argument("--core", help="signoff's folder of the drawn core, for its own rows")
    parser.add_argument("--run", help="the run's name in the titles, if its folder is in no git checkout")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    build = Path(arguments.build).resolve()
    run = run_name(build, arguments.run)
    doc = Path(arguments.doc)

    for plot, name in ((plot_wake, "sheet_wake_tt.png"), (plot_spectrum, "sheet_spectrum_tt.png"),
                       (plot_spread, "sheet_amplitude_thd.png")):
        target = plot(build, run, doc / name)
        print(f"wrote {target} ({target.stat().st_size // 1024} kB)")

    builds = [build] + ([Path(arguments.core).resolve()] if arguments.core else [])
    print(characteristics(builds))
    print()
    print(timing(build))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SheetError, spice.SimulationError, OSError) as error:
        sys.exit(f"datasheet_plots: {error}")
