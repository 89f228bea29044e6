"""Figures for the datasheet from a sign-off run: its values table, its netlists and its waveforms."""

import csv
import math
import re
from pathlib import Path

import numpy as np

from iccii_osc import measure

COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNERS = ("tt", "slow_cold", "fast_hot")
SETTLED = 32  # periods, as the wake bench takes THD


class SheetError(ValueError):
    """A run's results that cannot give the asked figure."""


def read_values(path, rows):
    """The values of each named row of spec/values.csv, as {row: [(where, value), ...]}.

    Every named row must be there with at least one value, and every value must be a finite number.
    A bench may print one figure several times in a run (start-up after release and after each ramp),
    so a row can hold one place more than once."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise SheetError(f"{path}: the header must be {','.join(COLUMNS)}")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise SheetError(f"{path}, line {number}: {len(line)} fields, {len(COLUMNS)} expected")
        row, where, text = line[0], line[1], line[2]
        try:
            value = float(text)
        except ValueError:
            raise SheetError(f"{path}, line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SheetError(f"{path}, line {number}: {text!r} is not finite")
        found.setdefault(row, []).append((where, value))
    missing = [row for row in rows if row not in found]
    if missing:
        raise SheetError(f"{path}: no value for {', '.join(missing)}")
    return {row: found[row] for row in rows}


def read_netlists(path):
    """The netlist of each row in spec/values.csv (schematic, layout or configured)."""
    with open(path, newline="") as stream:
        return {line["row"]: line["netlist"] for line in csv.DictReader(stream)}


def sample_number(where):
    """The mismatch sample of a where field ("tt sample 3" is 3), or None for a corner."""
    found = re.fullmatch(r"\S+ sample (\d+)", where)
    return int(found[1]) if found else None


def spread(*tables):
    """Typical (tt), least and greatest over the corners and samples of one or more rows' values.
    Typical is None unless tt holds exactly one value."""
    merged = [pair for table in tables for pair in table]
    if not merged:
        raise SheetError("spread: no values")
    numbers = [value for _, value in merged]
    typical = [value for where, value in merged if where == "tt"]
    places = {where for where, _ in merged}
    return {"typ": typical[0] if len(typical) == 1 else None, "min": min(numbers), "max": max(numbers),
            "corners": sum(where in places for where in CORNERS),
            "samples": sum(sample_number(where) is not None for where in places)}


def extracted_cells(cells_text):
    """The cells of a run's cells.spice that come from an extraction, and those that are schematics,
    from the label line above each subcircuit ("* iccii, extracted by Magic" or "* amp_reg")."""
    extracted, schematic = [], []
    lines = [line.strip() for line in cells_text.splitlines() if line.strip()]
    for above, line in zip([""] + lines, lines):
        found = re.match(r"(?i)\.subckt\s+(\w+)", line)
        if not found:
            continue
        name = found[1]
        if re.fullmatch(rf"\*\s*{name}, extracted by \w+", above):
            extracted.append(name)
        elif re.fullmatch(rf"\*\s*{name}", above):
            schematic.append(name)
        else:
            raise SheetError(f"cells.spice: subcircuit {name} has no label line above it")
    if not extracted + schematic:
        raise SheetError("cells.spice: no subcircuit")
    return extracted, schematic


def spectrum(time, values, periods=SETTLED, points_per_period=64):
    """Spectrum of the last whole periods in dBc, against frequency in Hz.

    The periods are resampled evenly between two rising crossings of the mean, so the fundamental
    and every harmonic fall on a bin and no window is needed."""
    time, values = measure._check(time, values, "spectrum")
    edges = measure.crossings(time, values, measure.mean_level(time, values))
    if edges.size < periods + 1:
        raise SheetError(f"spectrum: only {max(edges.size - 1, 0)} whole periods, {periods} needed")
    start, stop = edges[-(periods + 1)], edges[-1]
    count = periods * points_per_period
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    magnitude = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = magnitude[periods]
    if fundamental <= 0:
        raise SheetError("spectrum: no fundamental")
    frequency = np.arange(magnitude.size) / (stop - start)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude / fundamental)
    return frequency, np.maximum(level, -200.0)


def harmonics(level, periods=SETTLED, orders=range(1, 11)):
    """Level of each harmonic order from a spectrum of exactly periods whole periods."""
    return {order: float(level[periods * order]) for order in orders if periods * order < level.size}


def distortion(orders):
    """THD in dBc from harmonic levels in dBc, the fundamental (order 1) left out."""
    powers = [10 ** (level / 10) for order, level in orders.items() if order > 1]
    if not powers:
        raise SheetError("distortion: no harmonic above the fundamental")
    return 10 * math.log10(sum(powers))


def printed(text, name):
    """The one number that a bench printed as "name = number"."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise SheetError(f"{name} is printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise SheetError(f"{name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise SheetError(f"{name} = {found[0]!r} is not finite")
    return value


def header_supply(text):
    """The supply of a run, from the ".param vdd=..." line of its header.spice."""
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise SheetError(f"header: vdd is set {len(found)} times, once expected")
    try:
        return float(found[0])
    except ValueError:
        raise SheetError(f"header: vdd = {found[0]!r} is not a number") from None


def wake_timing(time, ready, kick, vdd, release):
    """Times from release to the kick and to READY's first rise, and READY's number of rises."""
    kicks = measure.crossings(time, kick, 0.5 * vdd)
    rises = measure.crossings(time, ready, 0.5 * vdd)
    kicks, rises = kicks[kicks > release], rises[rises > release]
    if kicks.size == 0 or rises.size == 0:
        raise SheetError("wake timing: the kick or READY never rises after release")
    return {"kick_us": (kicks[0] - release) * 1e6, "ready_us": (rises[0] - release) * 1e6,
            "ready_rises": int(rises.size)}
