"""Waveform figures of the oscillator: frequency, amplitude, distortion and wake-up."""

import numpy as np

F_NOMINAL = 100e3


class MeasureError(ValueError):
    """A waveform that cannot give the asked figure."""


def _check(time, values, what):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasureError(f"{what}: time and values must be equal 1-D arrays of 3 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: the waveform holds a NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{what}: time must rise strictly")
    return time, values


def crossings(time, values, level, rising=True):
    """Interpolated times at which the waveform crosses level in one direction."""
    time, values = _check(time, values, "crossings")
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def window(time, values, start, stop=None):
    """The part of a waveform between two times."""
    time, values = _check(time, values, "window")
    keep = (time >= start) & (time <= (time[-1] if stop is None else stop))
    if keep.sum() < 3:
        raise MeasureError(f"window: fewer than 3 points between {start} and {stop}")
    return time[keep], values[keep]


def frequency(time, values, periods=10):
    """Mean frequency over the last whole periods, from rising crossings of the waveform's mean."""
    time, values = _check(time, values, "frequency")
    edges = crossings(time, values, mean_level(time, values))
    if edges.size < 2:
        raise MeasureError("frequency: fewer than two rising crossings")
    edges = edges[-(periods + 1):]
    return (edges.size - 1) / (edges[-1] - edges[0])


def mean_level(time, values):
    """Mean over the whole periods of the settled end of the run: its last quarter, or more of
    it where the quarter holds fewer than three periods."""
    time, values = _check(time, values, "mean_level")
    for share in (0.25, 0.5, 1.0):
        late = time >= time[-1] - share * (time[-1] - time[0])
        rough = 0.5 * (values[late].max() + values[late].min())
        edges = crossings(time[late], values[late], rough)
        if edges.size >= 4:
            break
    if edges.size < 2:
        raise MeasureError("mean_level: no whole period")
    grid = np.linspace(edges[0], edges[-1], 64 * (edges.size - 1), endpoint=False)
    return float(np.mean(np.interp(grid, time, values)))


def half_cycles(time, values, level=None):
    """Peak-to-peak estimate of each half cycle: twice the extreme distance from the level
    within the half cycle, with the time of that extreme. The level defaults to the mean of
    the settled waveform."""
    time, values = _check(time, values, "half_cycles")
    if level is None:
        level = mean_level(time, values)
    edges = np.sort(np.concatenate([crossings(time, values, level, True), crossings(time, values, level, False)]))
    if edges.size < 3:
        raise MeasureError("half_cycles: fewer than two half cycles")
    peaks, times = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        if not inside.any():
            continue
        offset = values[inside] - level
        at = np.argmax(np.abs(offset))
        peaks.append(2.0 * abs(offset[at]))
        times.append(time[inside][at])
    return np.asarray(times), np.asarray(peaks)


def final_vpp(time, values, periods=32):
    """Peak-to-peak amplitude: the mean of the half-cycle figures over the last periods."""
    _, peaks = half_cycles(time, values)
    if peaks.size < 2 * periods:
        raise MeasureError(f"final_vpp: only {peaks.size} half cycles, {2 * periods} needed")
    return float(np.mean(peaks[-2 * periods:]))


def thd_dbc(time, values, periods=32, points_per_period=64, harmonics=range(2, 11)):
    """Total harmonic distortion over exactly the last whole periods, harmonics 2 to 10."""
    time, values = _check(time, values, "thd")
    edges = crossings(time, values, mean_level(time, values))
    if edges.size < periods + 1:
        raise MeasureError(f"thd: only {max(edges.size - 1, 0)} whole periods, {periods} needed")
    start, stop = edges[-(periods + 1)], edges[-1]
    grid = start + (stop - start) * np.arange(periods * points_per_period) / (periods * points_per_period)
    samples = np.interp(grid, time, values)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("thd: no fundamental")
    bins = [periods * h for h in harmonics if periods * h < spectrum.size]
    return 20.0 * np.log10(np.sqrt(np.sum(spectrum[bins] ** 2)) / fundamental)


def settle_time(times, peaks, final, band=0.1):
    """Interpolated time after which every half-cycle figure stays within the band around final.
    Returns the first half cycle's time if none is ever outside."""
    times, peaks = np.asarray(times, float), np.asarray(peaks, float)
    if times.size < 2 or final <= 0:
        raise MeasureError("settle_time: needs two half cycles and a positive final amplitude")
    error = np.abs(peaks / final - 1.0)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("settle_time: the last half cycle is still outside the band")
    e0, e1 = error[last], error[last + 1]
    return float(times[last] + (e0 - band) / (e0 - e1) * (times[last + 1] - times[last]))


def edges_of(time, logic, threshold):
    """Rising and falling times of a logic waveform at threshold."""
    return crossings(time, logic, threshold, True), crossings(time, logic, threshold, False)


def wake(time, out, ready, release, vdd, periods=32):
    """Wake-up figures of a run that releases power-down at time release.

    Returns a dict with freq_khz, vpp_mv, thd_dbc, wake_cycles, function_ok and the reasons
    that function_ok is 0, if any."""
    time, out = _check(time, out, "wake out")
    _, ready = _check(time, ready, "wake ready")
    after = time >= release
    run_t, run_out = time[after], out[after]
    figures = {"reasons": []}
    frequency_hz = frequency(run_t, run_out)
    vpp = final_vpp(run_t, run_out, periods)
    figures["freq_khz"] = frequency_hz / 1e3
    figures["vpp_mv"] = vpp * 1e3
    figures["thd_dbc"] = thd_dbc(run_t, run_out, periods)

    times, peaks = half_cycles(run_t, run_out)
    rises, falls = edges_of(time, ready, 0.5 * vdd)
    reasons = figures["reasons"]
    if abs(frequency_hz / F_NOMINAL - 1.0) > 0.35:
        reasons.append(f"frequency {frequency_hz / 1e3:.1f} kHz is more than 35% from 100 kHz")
    if not 0.100 <= vpp <= 0.500:
        reasons.append(f"final amplitude {vpp * 1e3:.0f} mVpp is outside 100 to 500 mV")
    if np.any(ready[time < release] > 0.5 * vdd):
        reasons.append("READY is high in power-down")
    if rises.size != 1:
        reasons.append(f"READY rises {rises.size} times after release")
    if falls[falls > release].size:
        reasons.append("READY falls after release")
    if rises.size:
        high = np.interp(times, time, ready) > 0.5 * vdd
        bad = high & (np.abs(peaks / vpp - 1.0) > 0.1)
        if bad.any():
            reasons.append(f"READY is high in {int(bad.sum())} half cycles whose amplitude is more than 10% from final")
    settled = settle_time(times, peaks, vpp)
    if rises.size:
        figures["wake_cycles"] = (max(settled, rises[0]) - release) * frequency_hz
    else:
        figures["wake_cycles"] = float("nan")
    figures["function_ok"] = 0 if reasons else 1
    return figures


def recovery(time, out, ready, start, stop, vdd, frequency_hz, before=None, periods=10, band=0.1,
             vpp_range=(0.100, 0.500)):
    """Recovery from a disturbance on OUT that is released at start, judged up to stop.

    Final is the mean half-cycle amplitude over the last periods before stop. cycles counts from start
    to the later of the half-cycle envelope's entry into the band around final for good and READY's
    last rise (start itself where READY stays high), at frequency_hz. overshoot_pct is the largest
    half cycle from one period after start against final, so that the half cycle in which OUT leaves
    the pulled level is not counted. A window that ends without an oscillation in vpp_range, away from
    the amplitude before the disturbance by more than the band (where before is given), still outside the
    band or with READY low returns recovered False, the window's length in cycles and no overshoot."""
    time, out = _check(time, out, "recovery out")
    _, ready = _check(time, ready, "recovery ready")
    if not (np.isfinite(frequency_hz) and frequency_hz > 0 and vdd > 0):
        raise MeasureError("recovery: the frequency and supply must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"recovery: the window {start} to {stop} is not inside the run")
    length = (stop - start) * frequency_hz

    def failed(reason):
        return {"recovered": False, "cycles": length, "overshoot_pct": None, "final_vpp": None, "reason": reason}

    inside = (time >= start) & (time <= stop)
    run_t, run_out, run_ready = time[inside], out[inside], ready[inside]
    try:
        times, peaks = half_cycles(run_t, run_out)
    except MeasureError as error:
        return failed(f"no oscillation after the release ({error})")
    if peaks.size < 2 * periods + 2:
        return failed(f"only {peaks.size} half cycles after the release")
    final = float(np.mean(peaks[-2 * periods:]))
    if not vpp_range[0] <= final <= vpp_range[1]:
        return failed(f"final amplitude {final * 1e3:.0f} mVpp")
    if before is not None and abs(final / before - 1.0) > band:
        return failed(f"final amplitude {final * 1e3:.0f} mVpp against {before * 1e3:.0f} mVpp before")
    if run_ready[-1] < 0.5 * vdd:
        return failed("READY is low at the end")
    try:
        settled = settle_time(times, peaks, final, band)
    except MeasureError:
        return failed("the amplitude is still outside the band at the end")

    rises = crossings(run_t, run_ready, 0.5 * vdd, rising=True)
    ready_at = float(rises[-1]) if rises.size else start
    later = times >= start + 1.0 / frequency_hz
    overshoot = (peaks[later].max() / final - 1.0) * 100 if later.any() else 0.0
    return {"recovered": True, "cycles": (max(settled, ready_at) - start) * frequency_hz,
            "overshoot_pct": float(overshoot), "final_vpp": final, "reason": ""}


def moving_average(time, values, width):
    """The mean over a window of width centred on each point (shortened at the ends of the run), from the
    waveform's running integral. A step-to-step ringing of the simulator's trapezoidal rule, as on a
    supply's current, integrates to nothing, so only the current that a meter would read is left."""
    time, values = _check(time, values, "moving_average")
    if not width > 0:
        raise MeasureError("moving_average: the width must be positive")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))])
    start = np.clip(time - 0.5 * width, time[0], time[-1])
    stop = np.clip(time + 0.5 * width, time[0], time[-1])
    return (np.interp(stop, time, charge) - np.interp(start, time, charge)) / (stop - start)


def stays_below(time, values, level, start):
    """Interpolated time after start from which the waveform stays below level for the rest of the run
    (start itself where it never rises above it). A waveform that ends above level has no such time."""
    time, values = _check(time, values, "stays_below")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"stays_below: {start} is not inside the run")
    late = time >= start
    run_t, run_v = time[late], values[late]
    above = np.nonzero(run_v >= level)[0]
    if above.size == 0:
        return float(start)
    last = above[-1]
    if last == run_v.size - 1:
        raise MeasureError(f"stays_below: the waveform ends at {run_v[-1]:.4g}, above {level:.4g}")
    v0, v1 = run_v[last], run_v[last + 1]
    return float(run_t[last] + (v0 - level) / (v0 - v1) * (run_t[last + 1] - run_t[last]))
