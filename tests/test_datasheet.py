from pathlib import Path

import numpy as np
import pytest

from iccii_osc import datasheet
from iccii_osc.datasheet import SheetError

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "sheet_values.csv"
HEADER = "row,where,value,unit,netlist\n"
F = 100e3


def sine(periods=40, harmonics=(), points=300, frequency=F):
    rng = np.random.default_rng(3)
    steps = rng.uniform(0.6, 1.4, periods * points) / (frequency * points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    phase = 2 * np.pi * frequency * time
    wave = 0.85 + 0.15 * np.sin(phase)
    for order, share in harmonics:
        wave += 0.15 * share * np.sin(order * phase + 0.4)
    return time, wave


def written(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# VALUES TABLE

def test_values_known():
    values = datasheet.read_values(VALUES, ["amplitude", "thd"])
    assert values["amplitude"] == [("tt", 308.574), ("slow_cold", 321.29), ("fast_hot", 299.717)]
    assert values["thd"][2] == ("fast_hot", -39.938)
    assert datasheet.read_netlists(VALUES)["amplitude_mismatch"] == "schematic"


def test_values_missing_row():
    with pytest.raises(SheetError, match="thd_mismatch"):
        datasheet.read_values(VALUES, ["amplitude", "thd_mismatch"])


@pytest.mark.parametrize("text", ["abc", "", "nan", "inf", "3.1.4"])
def test_values_garbled(tmp_path, text):
    path = written(tmp_path, HEADER + f"amplitude,tt,{text},mV,schematic\n")
    with pytest.raises(SheetError):
        datasheet.read_values(path, ["amplitude"])


def test_values_bad_shape(tmp_path):
    with pytest.raises(SheetError, match="header"):
        datasheet.read_values(written(tmp_path, "row,value\namplitude,300\n"), ["amplitude"])
    with pytest.raises(SheetError, match="fields"):
        datasheet.read_values(written(tmp_path, HEADER + "amplitude,tt,300,mV\n"), ["amplitude"])
    with pytest.raises(SheetError, match="no such file"):
        datasheet.read_values(tmp_path / "absent.csv", ["amplitude"])


# SPREAD

def test_spread_corners_and_samples():
    values = datasheet.read_values(VALUES, ["amplitude", "amplitude_mismatch"])
    spread = datasheet.spread(values["amplitude"], values["amplitude_mismatch"])
    assert spread["typ"] == 308.574
    assert spread["min"] == 276.783
    assert spread["max"] == 321.29
    assert (spread["corners"], spread["samples"]) == (3, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_either_order(order):
    table = [("tt", 2.0), ("slow_cold", -5.0), ("fast_hot", 7.0)][::order]
    spread = datasheet.spread(table)
    assert (spread["min"], spread["typ"], spread["max"]) == (-5.0, 2.0, 7.0)


def test_spread_repeated_place(tmp_path):
    text = HEADER + "".join(f"startup,{where},{value},us,schematic\n"
                            for where, value in [("tt", 0.16), ("tt", 0.0), ("slow_cold", 0.27), ("slow_cold", 0.0)])
    values = datasheet.read_values(written(tmp_path, text), ["startup"])
    spread = datasheet.spread(values["startup"])
    assert len(values["startup"]) == 4
    assert (spread["min"], spread["typ"], spread["max"]) == (0.0, None, 0.27)
    assert spread["corners"] == 2


def test_spread_needs_values():
    with pytest.raises(SheetError):
        datasheet.spread([])


def test_sample_number():
    assert datasheet.sample_number("tt sample 10") == 10
    assert datasheet.sample_number("tt") is None
    assert datasheet.sample_number("tt vcm=0.8") is None


# NETLISTS

def test_extracted_cells_known():
    assert datasheet.extracted_cells((CASES / "sheet_cells.spice").read_text()) == (["iccii"], ["amp_reg"])


def test_extracted_cells_unlabelled():
    text = (CASES / "sheet_cells.spice").read_text().replace("* amp_reg\n", "")
    with pytest.raises(SheetError, match="amp_reg"):
        datasheet.extracted_cells(text)
    with pytest.raises(SheetError):
        datasheet.extracted_cells("* nothing here\n")


# BENCH PRINTOUT

def test_printed():
    text = "freq_khz = 95.4023\ncode = 11\nnote: code 9 gives -4.598%\n"
    assert datasheet.printed(text, "code") == 11
    assert datasheet.printed(text, "freq_khz") == 95.4023
    with pytest.raises(SheetError):
        datasheet.printed(text, "vpp_mv")
    with pytest.raises(SheetError):
        datasheet.printed(text + "code = 12\n", "code")
    with pytest.raises(SheetError):
        datasheet.printed("code = eleven\n", "code")


# SPECTRUM

def test_spectrum_known():
    time, wave = sine(harmonics=[(2, 0.01), (3, 0.00316)])
    frequency, level = datasheet.spectrum(time, wave)
    orders = datasheet.harmonics(level)
    assert frequency[32] == pytest.approx(F, rel=1e-3)
    assert orders[1] == pytest.approx(0.0, abs=1e-9)
    assert orders[2] == pytest.approx(-40.0, abs=0.3)
    assert orders[3] == pytest.approx(-50.0, abs=0.3)
    assert orders[4] < -70


def test_spectrum_orders_not_swapped():
    time, wave = sine(harmonics=[(3, 0.01), (2, 0.00316)])
    orders = datasheet.harmonics(datasheet.spectrum(time, wave)[1])
    assert orders[2] == pytest.approx(-50.0, abs=0.3)
    assert orders[3] == pytest.approx(-40.0, abs=0.3)


def test_distortion():
    assert datasheet.distortion({1: 0.0, 2: -40.0, 3: -40.0}) == pytest.approx(-36.99, abs=0.01)
    assert datasheet.distortion({1: 0.0, 2: -40.0, 3: -60.0}) == pytest.approx(-39.96, abs=0.01)
    assert datasheet.distortion({1: 0.0, 3: -40.0, 2: -60.0}) == pytest.approx(-39.96, abs=0.01)
    with pytest.raises(SheetError):
        datasheet.distortion({1: 0.0})


def test_spectrum_frequency_scale():
    time, wave = sine(frequency=2 * F)
    frequency, _ = datasheet.spectrum(time, wave)
    assert frequency[32] == pytest.approx(2 * F, rel=1e-3)


def test_spectrum_needs_periods():
    time, wave = sine(periods=20)
    with pytest.raises(SheetError):
        datasheet.spectrum(time, wave)
    time, wave = sine()
    wave[100] = np.nan
    with pytest.raises(ValueError):
        datasheet.spectrum(time, wave)


# WAKE TIMING

def test_header_supply():
    assert datasheet.header_supply("* tt\n.param vdd=1.62\n.param vcm=0.85\n") == 1.62
    with pytest.raises(SheetError):
        datasheet.header_supply(".param vcm=0.85\n")
    with pytest.raises(SheetError):
        datasheet.header_supply(".param vdd=high\n")


def steps(time, *edges):
    level = np.zeros_like(time)
    for at, value in edges:
        level[time >= at] = value
    return level


@pytest.mark.parametrize("kick_edges, ready_edges, kick_us, ready_us, rises", [
    (((6.7e-6, 1.8),), ((101e-6, 1.8),), 5.7, 100.0, 1),
    # a kick pulse before release is not the kick, and READY's second rise is counted
    (((0.2e-6, 1.8), (0.5e-6, 0.0), (6.0e-6, 1.8)), ((50e-6, 1.8), (60e-6, 0.0), (120e-6, 1.8)), 5.0, 49.0, 2),
])
def test_wake_timing(kick_edges, ready_edges, kick_us, ready_us, rises):
    time = np.linspace(0, 200e-6, 20001)
    timing = datasheet.wake_timing(time, steps(time, *ready_edges), steps(time, *kick_edges), 1.8, 1e-6)
    assert timing["kick_us"] == pytest.approx(kick_us, abs=0.02)
    assert timing["ready_us"] == pytest.approx(ready_us, abs=0.02)
    assert timing["ready_rises"] == rises


def test_wake_timing_no_ready():
    time = np.linspace(0, 200e-6, 2001)
    with pytest.raises(SheetError):
        datasheet.wake_timing(time, np.zeros_like(time), steps(time, (6e-6, 1.8)), 1.8, 1e-6)
