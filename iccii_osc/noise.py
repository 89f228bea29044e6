"""Readings of the noise bench: ngspice's noise spectra by device and node a's admittance near resonance."""

import math
from pathlib import Path

import numpy as np

# Parts of a device's own entry in ngspice's noise plot, beside the device's total
NOISE_PARTS = ("1overf", "thermal", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg",
               "rs", "shot", "flicker")


class NoiseError(ValueError):
    """A noise plot or sweep that cannot be read as expected."""


def read_raw(path):
    """Variable names and values (points by variables) of an ngspice ASCII rawfile holding one real plot."""
    text = Path(path).read_text()
    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise NoiseError(f"{path}: no Values section")
    fields = {}
    lines = header.splitlines()
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
    if fields.get("Flags") != "real":
        raise NoiseError(f"{path}: flags {fields.get('Flags')!r}, a real plot expected")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None

    start = lines.index("Variables:") + 1 if "Variables:" in lines else None
    rows = [line.split() for line in lines[start:]] if start is not None else []
    if len(rows) != count or any(len(row) < 2 or row[0] != str(i) for i, row in enumerate(rows)):
        raise NoiseError(f"{path}: {len(rows)} variables listed, {count} declared")
    names = [row[1] for row in rows]

    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(table[i, 0] != str(i) for i in range(points)):
        raise NoiseError(f"{path}: points out of order")
    try:
        values = table[:, 1:].astype(float)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    return names, values


def devices_of(names):
    """Column of each device's total in a noise plot. ngspice names the entries onoise_DEVICE or
    onoise.DEVICE, and a device's parts add a suffix (.id, _thermal) to its own entry."""
    entries = {name[len("onoise") + 1:]: i for i, name in enumerate(names)
               if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    devices = {}
    for entry, i in entries.items():
        parts = [entry.rsplit(separator, 1) for separator in "._" if separator in entry]
        if not any(parent in entries and suffix in NOISE_PARTS for parent, suffix in parts):
            devices[entry] = i
    return devices


def referred(names, values, point):
    """Each device's noise at the input source (the spectrum's unit) at one point of a noise plot, as its
    output noise times the ratio of the input to the output spectrum. The devices' squares must add up to
    the input spectrum's square, which fails for a negative or missing contribution."""
    column = {name: i for i, name in enumerate(names)}
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in column:
            raise NoiseError(f"the noise plot has no {name}")
    row = values[point]
    total, output = row[column["inoise_spectrum"]], row[column["onoise_spectrum"]]
    if not (math.isfinite(total) and math.isfinite(output) and total > 0 and output > 0):
        raise NoiseError(f"the noise spectra are not positive ({total:.3g}, {output:.3g})")
    devices = {}
    for device, i in devices_of(names).items():
        if not (math.isfinite(row[i]) and row[i] >= 0):
            raise NoiseError(f"device {device} has a noise density of {row[i]:.3g}")
        devices[device] = row[i] * total / output
    if not devices:
        raise NoiseError("the noise plot lists no device")
    added = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(added / total - 1) > 0.01:
        raise NoiseError(f"the devices add up to {added:.4g}, the input spectrum is {total:.4g}")
    return devices, total


def grouped(devices, groups):
    """The root sum of squares of the devices in each group, given as name and path prefixes, each device in
    the first group that it matches and the rest under 'other'."""
    sums = {name: 0.0 for name, _ in groups}
    sums["other"] = 0.0
    for device, value in devices.items():
        path = device[2:] if device[1:2] == "." else device
        name = next((name for name, prefixes in groups if path.startswith(prefixes)), "other")
        sums[name] += value ** 2
    return {name: math.sqrt(value) for name, value in sums.items()}


def zero_crossing(x, y):
    """x where y crosses zero, by linear interpolation, which must happen exactly once."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise NoiseError("a crossing needs two equal, finite lists of two or more values")
    changes = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) < 0)[0]
    if changes.size != 1:
        raise NoiseError(f"the values cross zero {changes.size} times, once expected")
    i = changes[0]
    return float(x[i] + y[i] / (y[i] - y[i + 1]) * (x[i + 1] - x[i]))


def resonance(frequency, real, imaginary):
    """Node a's resonance from its admittance on a frequency sweep: the frequency where the imaginary part
    crosses zero, the real part there (the net conductance, negative with excess) and the tank capacitance,
    half the slope of the imaginary part against omega."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the sweep's frequencies must rise")
    f0 = zero_crossing(frequency, imaginary)
    slope = np.gradient(np.asarray(imaginary, dtype=float), 2 * math.pi * frequency)
    return {"frequency_hz": f0,
            "conductance": float(np.interp(f0, frequency, real)),
            "tank_capacitance": 0.5 * float(np.interp(f0, frequency, slope))}
