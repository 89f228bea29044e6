"""Decks and ngspice runs for the command benches and the model's block runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["iccii", "bias_ref", "amp_reg", "ready_cmp", "trim_bank", "kick"]
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "slow_cold": ("ss", 1.62, -40),
    "fast_hot": ("ff", 1.98, 85),
}
# The VCM source impedance and the load on OUT, unless signoff's --at sets them
BENCH_DEFAULTS = {"rvcm": "1k", "rload": "1meg", "cload": "2p"}
# ngspice warns when dynamic gmin stepping fails and then tries true gmin stepping, so only the latter's
# failure voids a run.
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"(?<!dynamic )gmin stepping failed|source stepping failed|transient op failed|no such command")


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def corner():
    """Name, supply and temperature of the corner that signoff set, or tt outside signoff."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS.get(name, CORNERS["tt"])[1]))
    return name, vdd


def header_lines():
    """Models and cells: signoff's own files where it runs us, the kit's typical corner elsewhere."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        defaults = [f".param {name}={value}" for name, value in BENCH_DEFAULTS.items()
                    if f"SIGNOFF_{name.upper()}" not in os.environ]
        return [f".include {header}", f".include {netlist}", *defaults]
    if header or netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = [f".lib {kit} tt", ".temp 27", ".param vdd=1.8", ".param vcm=0.85",
             *(f".param {name}={value}" for name, value in BENCH_DEFAULTS.items())]
    return lines + [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]


def deck(title, body, control):
    """A whole deck: title, models and cells, the top, the bench body and its control lines."""
    lines = [f"* {title}", *header_lines(), f".include {ROOT / 'cells' / 'iccii_osc.spice'}", body.strip(),
             ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder, name):
    """Run a deck in folder; return the log text, or raise on any error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = FAILED.search(log)
    if done.returncode != 0 or found:
        raise SimulationError(f"{path}: ngspice failed ({found[0] if found else f'exit {done.returncode}'})")
    return log


def read_wrdata(path, names):
    """Columns written by ngspice's wrdata: a time column and one column for each name."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns, {2 * len(names)} expected")
    return {"time": data[:, 0], **{name: data[:, 2 * i + 1] for i, name in enumerate(names)}}


def bench_main(main, name, errors=()):
    """Exit with a command bench's status; a simulation error, a value error or one of errors fails the
    bench with one line that names it."""
    try:
        sys.exit(main())
    except (SimulationError, ValueError, *errors) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
