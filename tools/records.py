"""Run the model bench and the trim points bench at three corners, and write the model's long records."""

import argparse
import csv
import json
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from iccii_osc import measure, model, records, spice, trim  # noqa: E402
from osc_run import RELEASE  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RUNS = {"model": "signoff/iccii_osc.toml", "trim_points": "tools/records.toml"}
POINT_CODES = (0, 16, 31)
WAKE_CODES = (0, 8, 16, 24, 31)  # codes of the model's wake-up table, beside each corner's fitted code
STEPS = (0.02, -0.02, 0.05, -0.05)  # G2 steps, as a share of G2
BAND = 0.01            # settling band, a share of the final envelope
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


# SIMULATION

def command_of(bench):
    return ["signoff", "sim", RUNS[bench], bench, "--corner", ",".join(CORNERS), "--samples", "0", "-j", "3"]


def simulate(bench, out, reuse):
    """Run one bench at the three corners into out/bench, unless reuse finds a finished run there.
    Returns the runs that the folder holds, each with its command, commit, corners and exit status."""
    folder = out / bench
    stamp = folder / "run.json"
    if reuse and stamp.exists():
        return json.loads(stamp.read_text())["runs"]
    command = command_of(bench) + ["--out", os.path.relpath(folder, ROOT)]
    run = {"command": " ".join(command), "commit": git("describe", "--always", "--dirty", "--abbrev=7"),
           "corners": list(CORNERS)}
    print(f"running {run['command']}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{bench}.log").write_text(done.stdout + done.stderr)
    run["exit"] = done.returncode
    folder.mkdir(parents=True, exist_ok=True)
    stamp.write_text(json.dumps({"runs": [run]}, indent=1) + "\n")
    return [run]


def corner_folder(out, bench, corner):
    return out / bench / "spec" / bench / corner


def bench_log(out, bench, corner):
    path = corner_folder(out, bench, corner) / "command.log"
    if not path.exists():
        raise ValueError(f"{bench} at {corner}: no command.log")
    return path.read_text()


# RECORDS OF ONE CORNER

def fitted_set(out, corner):
    """The model bench's fitted set and code, at the corner's own passives."""
    path = corner_folder(out, "model", corner) / "model_params.json"
    if not path.exists():
        raise ValueError(f"model at {corner}: no model_params.json")
    fitted = json.loads(path.read_text())
    return int(fitted["code"]), fitted["params"]


def bench_failure(log):
    return next((line.strip() for line in log.splitlines() if "bench failed" in line), None)


def transistor_at_fitted_code(out, corner):
    """The transistors' frequency (kHz) in the model bench's own wake run: as it prints it, or read
    from its waveform as measure.wake reads it where the bench stopped before printing."""
    try:
        return records.printed_figures(bench_log(out, "model", corner), ["tran_freq_khz"])["tran_freq_khz"]
    except ValueError:
        pass
    path = corner_folder(out, "model", corner) / "wake.dat"
    if not path.exists():
        raise ValueError(f"model at {corner}: neither tran_freq_khz nor wake.dat")
    run = spice.read_wrdata(path, ["out", "ready", "ivdd", "kick"])
    after = run["time"] >= RELEASE
    return measure.frequency(run["time"][after], run["out"][after]) / 1e3


def frequency_sweep(params, code):
    """Model frequency (kHz) at every code, from the set that the bench fitted at the corner's passives,
    and the model's wake-up there: its count, the envelope's growth a cycle at the kick and its overshoot."""
    rows = []
    for other in trim.CODES:
        row = {"code": other}
        at_code = records.at_code(params, code, other)
        try:
            row["model_khz"] = records.settled_frequency(at_code) / 1e3
            wake = model.wake(at_code)
            row.update(wake_cycles=wake["wake_cycles"], kick_growth_pct=100 * wake["kick_growth_per_cycle"],
                       overshoot_pct=wake["overshoot_pct"])
        except ValueError as error:
            row.setdefault("model_khz", float("nan"))
            row["model_khz_reason"] = str(error)
        rows.append(row)
    return rows


def transistor_points(out, corner):
    """Transistor frequency (kHz) at each fixed code, and the reasons for any code that gave none."""
    log = bench_log(out, "trim_points", corner)
    points, missing = {}, []
    for code in POINT_CODES:
        try:
            points[code] = records.printed_figures(log, [f"freq_khz_code{code}"])[f"freq_khz_code{code}"]
        except ValueError as error:
            missing.append(f"code {code}: {error}")
    return points, missing


def corner_records(out, corner, scales, notes):
    code, params = fitted_set(out, corner)
    log = bench_log(out, "model", corner)
    # The bench's notes on the passives it scaled by and on an arming taken as 0
    notes += [f"model at {corner}: {line.strip()[6:]}" for line in log.splitlines()
              if line.startswith(("note: passives", "note: arming"))]
    printed = {}
    for name in ("model_wake_cycles", "tran_wake_cycles", "wake_error_pct", "loop_pm_deg"):
        try:
            printed.update(records.printed_figures(log, [name]))
        except ValueError:
            printed[name] = float("nan")
    points, missing = transistor_points(out, corner)
    try:
        points.setdefault(code, transistor_at_fitted_code(out, corner))
    except (ValueError, measure.MeasureError, spice.SimulationError) as error:
        missing.append(f"code {code}: {error}")
    sweep = frequency_sweep(params, code)
    errors = {other: records.error_pct(sweep[other]["model_khz"], khz) for other, khz in points.items()}

    steps = {}
    for share in STEPS:
        try:
            response = records.step_response(params, share)
            steps[share] = {**records.step_figures(response["time"], response["envelope"], band=BAND),
                            "response": response}
        except (ValueError, measure.MeasureError) as error:
            steps[share] = {"reason": str(error)}
    return {"code": code, "printed": printed, "failure": bench_failure(log), "points": points, "missing": missing,
            "sweep": sweep, "errors": errors, "steps": steps, "scales": scales[corner]}


# OUTPUT

def write_frequency_csv(path, results):
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "code", "model_khz", "transistor_khz", "model_wake_cycles", "model_kick_growth_pct",
                         "model_overshoot_pct"])
        for corner, result in results.items():
            for row in result["sweep"]:
                point = result["points"].get(row["code"])
                wake = [f"{row[name]:.4f}" if name in row else "" for name in
                        ("wake_cycles", "kick_growth_pct", "overshoot_pct")]
                writer.writerow([corner, row["code"], f"{row['model_khz']:.4f}",
                                 "" if point is None else f"{point:.4f}", *wake])


def write_step_csv(path, results):
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "step_pct", "time_us", "envelope_mvpp", "hold_v", "amp_mv"])
        for corner, result in results.items():
            for share, step in result["steps"].items():
                if "response" not in step:
                    continue
                response = step["response"]
                for i in range(0, response["time"].size, 10):
                    writer.writerow([corner, f"{100 * share:+.0f}", f"{response['time'][i] * 1e6:.2f}",
                                     f"{response['envelope'][i] * 1e3:.3f}", f"{response['gate'][i]:.5f}",
                                     f"{response['amp'][i] * 1e3:.3f}"])


def provenance(runs):
    """Each run's command and commit, with the corners that it holds."""
    lines = []
    for bench, held in runs.items():
        for run in held:
            lines.append(f"{bench} at {', '.join(run['corners'])}: `{run['command']}` on {run['commit']}, "
                         f"exit {run.get('exit', 'unknown')}")
    return lines


def markdown(results, failures, notes, runs):
    lines = ["# Long records", ""] + [f"- {line}" for line in provenance(runs)]

    lines += ["", "| Corner | R scale | C scale | Code | Transistors (kHz) | Model (kHz) | Error (%) |",
              "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for code, khz in sorted(result["points"].items()):
            model_khz = result["sweep"][code]["model_khz"]
            lines.append(f"| {corner} | {result['scales'][0]:.4f} | {result['scales'][1]:.4f} | {code} | {khz:.2f} "
                         f"| {model_khz:.2f} | {result['errors'][code]:+.2f} |")

    lines += ["", "| Corner | Fitted code | Model at code 0 (kHz) | Model at code 31 (kHz) | Codes within 2% | "
              "Worst error (%) |", "|---|---|---|---|---|---|"]
    for corner, result in results.items():
        sweep = result["sweep"]
        inside = [row["code"] for row in sweep if abs(row["model_khz"] / 100 - 1) <= 0.02]
        span = "none" if not inside else str(inside[0]) if len(inside) == 1 else f"{inside[0]} to {inside[-1]}"
        try:
            code, error = records.worst(result["errors"])
            worst = f"{error:+.2f} at code {code}"
        except ValueError:
            worst = "none"
        lines.append(f"| {corner} | {result['code']} | {sweep[0]['model_khz']:.2f} | {sweep[31]['model_khz']:.2f} "
                     f"| {span} | {worst} |")

    lines += ["", "| Corner | Model wake-up (cycles) | Transistor wake-up (cycles) | Error (%) | Loop margin (deg) | Bench |",
              "|---|---|---|---|---|---|"]
    for corner, result in results.items():
        printed = result["printed"]
        lines.append(f"| {corner} | {printed['model_wake_cycles']:.2f} | {printed['tran_wake_cycles']:.2f} "
                     f"| {printed['wake_error_pct']:+.1f} | {printed['loop_pm_deg']:.1f} | {result['failure'] or 'finished'} |")

    lines += ["", "| Corner | Code | Model wake-up (cycles) | Envelope at the kick (% a cycle) | Overshoot (%) |",
              "|---|---|---|---|---|"]
    for corner, result in results.items():
        for row in result["sweep"]:
            if row["code"] in WAKE_CODES or row["code"] == result["code"]:
                wake = ("no count | | " if "wake_cycles" not in row else
                        f"{row['wake_cycles']:.2f} | {row['kick_growth_pct']:+.1f} | {row['overshoot_pct']:.1f}")
                lines.append(f"| {corner} | {row['code']} | {wake} |")

    lines += ["", "| Corner | G2 step | Excursion (%) | Overshoot (% of excursion) | Settling to 1% (us) | READY |",
              "|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for share, step in result["steps"].items():
            if "reason" in step:
                lines.append(f"| {corner} | {100 * share:+.0f}% | failed: {step['reason']} | | | |")
                continue
            falls = step["response"]["ready_falls"]
            ready = f"falls at {falls[0] * 1e6:.1f} us" if falls else "stays high"
            lines.append(f"| {corner} | {100 * share:+.0f}% | {step['excursion_pct']:+.2f} | {step['overshoot_pct']:.2f} "
                         f"| {step['settle_s'] * 1e6:.1f} | {ready} |")
    for title, items in (("Failures", failures), ("Notes", notes)):
        if items:
            lines += ["", f"{title}:", ""] + [f"- {item}" for item in items]
    return "\n".join(lines) + "\n"


def plot(path, results, runs):
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    axes.axhspan(98, 102, color="0.9", label="100 kHz ±2%")
    for corner, result in results.items():
        codes = [row["code"] for row in result["sweep"]]
        axes.plot(codes, [row["model_khz"] for row in result["sweep"]], color=COLOURS[corner], label=f"{corner}, model")
        points = sorted(result["points"].items())
        axes.plot([code for code, _ in points], [khz for _, khz in points], "o", color=COLOURS[corner],
                  markerfacecolor="none")
    axes.plot([], [], "o", color="k", markerfacecolor="none", label="transistors")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (kHz)")
    axes.set_xlim(-0.8, 31.8)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(linewidth=0.3)
    made = "; ".join(f"{bench} on {', '.join(sorted({run['commit'] for run in held}))}" for bench, held in runs.items())
    figure.text(0.01, 0.01, f"Generated by tools/records.py (make records), runs of {made}.\nLines are the model, "
                "points are transistors (extracted conveyors and bias reference, schematic regulator, bank and kick).",
                fontsize=6.5)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, metadata={"Software": "tools/records.py"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--figure", default="doc/records_frequency.png")
    parser.add_argument("--reuse", nargs="*", choices=sorted(RUNS), metavar="BENCH",
                        help="keep these benches' runs already in the out folder (all, if none is named)")
    arguments = parser.parse_args()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    reuse = set() if arguments.reuse is None else set(arguments.reuse or RUNS)
    runs = {bench: simulate(bench, out, bench in reuse) for bench in RUNS}
    failures, notes = [], []
    for bench, held in runs.items():
        failures += [f"{bench} at {', '.join(run['corners'])} exits {run['exit']}" for run in held if run["exit"] != 0]

    # PASSIVE SCALES AGAINST TT
    passives = {}
    for corner in CORNERS:
        try:
            passives[corner] = records.printed_figures(bench_log(out, "trim_points", corner), ["r3_kohm", "c2_pf"])
        except ValueError as error:
            failures.append(str(error))
    try:
        scales = records.passive_scales(passives)
    except ValueError as error:
        failures.append(f"passive scales: {error}")
        scales = {}

    results = {}
    for corner in CORNERS:
        if corner not in scales:
            continue
        try:
            results[corner] = corner_records(out, corner, scales, notes)
        except (ValueError, KeyError) as error:
            failures.append(f"{corner}: {error}")
            continue
        result = results[corner]
        if result["failure"]:
            failures.append(f"model at {corner}: {result['failure']}")
        failures += [f"transistors at {corner}, {reason}" for reason in result["missing"]]
        for row in result["sweep"]:
            if "model_khz_reason" in row:
                failures.append(f"model at {corner}, code {row['code']}: {row['model_khz_reason']}")

    write_frequency_csv(out / "frequency.csv", results)
    write_step_csv(out / "step.csv", results)
    (out / "records.md").write_text(markdown(results, failures, notes, runs))
    if results:
        plot(ROOT / arguments.figure, results, runs)
    print((out / "records.md").read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
