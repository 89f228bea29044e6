import numpy as np
import pytest

from iccii_osc import measure

F = 100e3


def sine(periods=60, vpp=0.3, mean=0.78, harmonics=(), points=400, jitter=True):
    """A sine on a slightly uneven time grid, like a simulator's."""
    rng = np.random.default_rng(7)
    steps = np.full(periods * points, 1.0 / (F * points))
    if jitter:
        steps *= rng.uniform(0.6, 1.4, steps.size)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    phase = 2 * np.pi * F * time
    wave = mean + 0.5 * vpp * np.sin(phase)
    for order, share in harmonics:
        wave += 0.5 * vpp * share * np.sin(order * phase)
    return time, wave


def test_crossings_direction():
    time, wave = sine(periods=3, jitter=False)
    up = measure.crossings(time, wave, 0.78, rising=True)
    down = measure.crossings(time, wave, 0.78, rising=False)
    assert np.allclose(up[:2], [10e-6, 20e-6], atol=1e-9)
    assert np.allclose(down[:2], [5e-6, 15e-6], atol=1e-9)


def test_frequency_known():
    time, wave = sine()
    assert measure.frequency(time, wave) == pytest.approx(F, rel=1e-4)
    assert measure.frequency(time / 2, wave) == pytest.approx(2 * F, rel=1e-4)


def test_vpp_known():
    time, wave = sine(vpp=0.3)
    assert measure.final_vpp(time, wave) == pytest.approx(0.300, abs=1e-3)
    time, wave = sine(vpp=0.15)
    assert measure.final_vpp(time, wave) == pytest.approx(0.150, abs=1e-3)


def test_thd_known():
    time, wave = sine(harmonics=[(2, 0.01), (3, 0.005)])
    expected = 20 * np.log10(np.hypot(0.01, 0.005))
    assert measure.thd_dbc(time, wave) == pytest.approx(expected, abs=0.1)


def test_thd_ignores_eleventh():
    time, wave = sine(harmonics=[(11, 0.05), (2, 0.001)])
    assert measure.thd_dbc(time, wave) == pytest.approx(-60.0, abs=0.5)


def test_thd_needs_32_periods():
    time, wave = sine(periods=20)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(time, wave)


def test_settle_time_interpolates():
    times = np.arange(10) * 5e-6
    peaks = np.array([1.5, 1.4, 1.3, 1.2, 1.15, 1.05, 1.0, 1.0, 1.0, 1.0])
    # leaves the band between 1.15 (20 us) and 1.05 (25 us), at 1.10: halfway
    assert measure.settle_time(times, peaks, 1.0) == pytest.approx(22.5e-6)


def test_settle_time_low_side():
    times = np.arange(6) * 5e-6
    peaks = np.array([0.5, 0.7, 0.86, 0.94, 1.0, 1.0])
    # 0.86 is 14% low at 10 us, 0.94 is 6% low at 15 us, so the band edge is crossed at 12.5 us
    assert measure.settle_time(times, peaks, 1.0) == pytest.approx(12.5e-6)


def test_settle_time_never_settles():
    with pytest.raises(measure.MeasureError):
        measure.settle_time(np.arange(4.0), np.array([1.0, 1.0, 1.0, 2.0]), 1.0)


def wake_case(ready_at, envelope_tau, vdd=1.8, release=1e-6, stop=500e-6, extra_rise=None):
    time = np.linspace(0, stop, 200001)
    after = np.clip(time - release, 0, None)
    envelope = 0.15 * (1 + 0.5 * np.exp(-after / envelope_tau))
    out = 0.78 + np.where(time >= release, envelope * np.sin(2 * np.pi * F * after), 0.0)
    ready = np.where(time >= ready_at, vdd, 0.0)
    if extra_rise:
        ready = np.where((time >= extra_rise[0]) & (time < extra_rise[1]), vdd, ready)
    return time, out, ready


def test_wake_ready_later_than_band():
    time, out, ready = wake_case(ready_at=100e-6, envelope_tau=10e-6)
    figures = measure.wake(time, out, ready, 1e-6, 1.8)
    assert figures["function_ok"] == 1
    assert figures["wake_cycles"] == pytest.approx(9.9, abs=0.05)


def test_wake_band_later_than_ready():
    # with a 50 us envelope the band is entered for good 50 us x ln(5) = 80 us after release,
    # so READY at 100 us sets the figure in the first case and band entry in the second
    time, out, ready = wake_case(ready_at=100e-6, envelope_tau=50e-6)
    slow = measure.wake(time, out, ready, 1e-6, 1.8)
    entry = 50e-6 * np.log(5)
    assert slow["wake_cycles"] == pytest.approx(9.9, abs=0.05)
    time, out, ready = wake_case(ready_at=40e-6, envelope_tau=50e-6)
    early_ready = measure.wake(time, out, ready, 1e-6, 1.8)
    assert early_ready["wake_cycles"] == pytest.approx(entry * F, abs=0.3)
    assert early_ready["function_ok"] == 0
    assert any("more than 10% from final" in reason for reason in early_ready["reasons"])


def test_wake_ready_twice_fails():
    time, out, ready = wake_case(ready_at=100e-6, envelope_tau=10e-6, extra_rise=(50e-6, 60e-6))
    figures = measure.wake(time, out, ready, 1e-6, 1.8)
    assert figures["function_ok"] == 0


def test_wake_ready_in_power_down_fails():
    time, out, ready = wake_case(ready_at=100e-6, envelope_tau=10e-6, extra_rise=(0.2e-6, 0.5e-6))
    figures = measure.wake(time, out, ready, 1e-6, 1.8)
    assert figures["function_ok"] == 0
    assert "READY is high in power-down" in figures["reasons"]


def test_wake_no_ready():
    time, out, ready = wake_case(ready_at=1.0, envelope_tau=10e-6)
    figures = measure.wake(time, out, ready, 1e-6, 1.8)
    assert figures["function_ok"] == 0
    assert np.isnan(figures["wake_cycles"])


@pytest.mark.parametrize("bad", ["nan", "short", "unequal", "backwards"])
def test_garbled_input_fails(bad):
    time, wave = sine(periods=40)
    if bad == "nan":
        wave = wave.copy()
        wave[100] = np.nan
    elif bad == "short":
        time, wave = time[:2], wave[:2]
    elif bad == "unequal":
        wave = wave[:-1]
    else:
        time = time[::-1]
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, wave)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(time, wave)


def test_flat_line_has_no_frequency():
    time = np.linspace(0, 1e-3, 1000)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.full(time.size, 0.85))


def test_start_glitch_does_not_move_the_level():
    time, wave = sine(periods=60)
    wave = wave.copy()
    wave[time < 3e-6] = 0.0
    wave[(time > 3e-6) & (time < 4e-6)] = 1.4
    assert measure.frequency(time, wave) == pytest.approx(F, rel=1e-4)
    assert measure.thd_dbc(time, wave) < -60


def disturbed_case(ready_back, tau, overshoot=0.0, release=100e-6, stop=500e-6, vdd=1.8):
    """A settled 300 mVpp sine whose amplitude collapses at release and grows back with time constant tau,
    optionally overshooting by a decaying share, with READY low from 50 us before release to ready_back."""
    time = np.linspace(0, stop, 250001)
    after = np.clip(time - release, 0, None)
    envelope = 0.15 * (1 - np.exp(-after / tau) + overshoot * (after / tau) * np.exp(1 - after / tau))
    envelope = np.where(time < release, 0.15, envelope)
    out = 0.78 + envelope * np.sin(2 * np.pi * F * time)
    ready = np.where((time >= release - 50e-6) & (time < ready_back), 0.0, vdd)
    return time, out, ready


def test_recovery_ready_later_than_band():
    # the band is entered ln(10) x 10 us = 23 us after release, READY returns 150 us after it
    time, out, ready = disturbed_case(ready_back=250e-6, tau=10e-6)
    figures = measure.recovery(time, out, ready, 100e-6, 500e-6, 1.8, F)
    assert figures["recovered"]
    assert figures["cycles"] == pytest.approx(15.0, abs=0.02)
    assert figures["final_vpp"] == pytest.approx(0.300, abs=2e-3)


def test_recovery_band_later_than_ready():
    time, out, ready = disturbed_case(ready_back=110e-6, tau=50e-6)
    figures = measure.recovery(time, out, ready, 100e-6, 500e-6, 1.8, F)
    assert figures["cycles"] == pytest.approx(50e-6 * np.log(10) * F, abs=0.5)
    # the same run counted at half the frequency gives half the cycles
    halved = measure.recovery(time, out, ready, 100e-6, 500e-6, 1.8, F / 2)
    assert halved["cycles"] == pytest.approx(figures["cycles"] / 2, rel=1e-6)


def test_recovery_ready_kept_high_counts_from_release():
    time, out, ready = disturbed_case(ready_back=0.0, tau=10e-6)
    ready = np.full(time.size, 1.8)
    figures = measure.recovery(time, out, ready, 100e-6, 500e-6, 1.8, F)
    assert figures["cycles"] == pytest.approx(10e-6 * np.log(10) * F, abs=0.5)


def test_recovery_takes_readys_last_rise():
    time, out, ready = disturbed_case(ready_back=150e-6, tau=10e-6)
    ready = np.where((time >= 200e-6) & (time < 300e-6), 0.0, ready)
    figures = measure.recovery(time, out, ready, 100e-6, 500e-6, 1.8, F)
    assert figures["cycles"] == pytest.approx(20.0, abs=0.02)


def test_recovery_overshoot_sign():
    # the envelope peaks at tau with 1 - 1/e + 0.3 of final
    time, out, ready = disturbed_case(ready_back=110e-6, tau=30e-6, overshoot=0.3)
    high = measure.recovery(time, out, ready, 100e-6, 500e-6, 1.8, F)
    peak = max(1 - np.exp(-x) + 0.3 * x * np.exp(1 - x) for x in np.linspace(0, 10, 10001))
    assert high["overshoot_pct"] == pytest.approx(100 * (peak - 1), abs=1.0)
    time, out, ready = disturbed_case(ready_back=110e-6, tau=30e-6)
    low = measure.recovery(time, out, ready, 100e-6, 500e-6, 1.8, F)
    assert -1.0 < low["overshoot_pct"] < 0.5


def test_recovery_skips_the_half_cycle_that_leaves_the_pulled_level():
    time, out, ready = disturbed_case(ready_back=110e-6, tau=10e-6)
    out = np.where((time > 100e-6) & (time < 102e-6), 0.0, out)
    figures = measure.recovery(time, out, ready, 100e-6, 500e-6, 1.8, F)
    assert figures["overshoot_pct"] < 1.0


@pytest.mark.parametrize("case", ["dead", "ready_low", "still_growing"])
def test_recovery_that_never_comes_fails_the_row(case):
    time, out, ready = disturbed_case(ready_back=110e-6, tau=10e-6)
    if case == "dead":
        out = np.where(time > 100e-6, 0.78 + 1e-4 * np.exp(-(time - 100e-6) / 20e-6), out)
    elif case == "ready_low":
        ready = np.where(time > 100e-6, 0.0, ready)
    else:
        # about 180 mVpp at the end and within 10% of that over its last periods, but far from the 300 before
        time, out, ready = disturbed_case(ready_back=110e-6, tau=400e-6)
    figures = measure.recovery(time, out, ready, 100e-6, 500e-6, 1.8, F, before=0.3)
    assert not figures["recovered"]
    assert figures["cycles"] == pytest.approx(40.0)
    assert figures["overshoot_pct"] is None


@pytest.mark.parametrize("bad", ["nan", "unequal", "window", "frequency"])
def test_recovery_garbled_input_fails(bad):
    time, out, ready = disturbed_case(ready_back=110e-6, tau=10e-6)
    start, stop, frequency = 100e-6, 500e-6, F
    if bad == "nan":
        out = out.copy()
        out[1000] = np.nan
    elif bad == "unequal":
        ready = ready[:-1]
    elif bad == "window":
        stop = 600e-6
    else:
        frequency = 0.0
    with pytest.raises(measure.MeasureError):
        measure.recovery(time, out, ready, start, stop, 1.8, frequency)


def test_stays_below_known():
    time = np.linspace(0, 100e-6, 10001)
    current = 50e-6 * np.exp(-time / 5e-6)
    # 50 uA falls to 100 nA after 5 us x ln(500)
    assert measure.stays_below(time, current, 100e-9, 0.0) == pytest.approx(5e-6 * np.log(500), rel=1e-4)
    assert measure.stays_below(time, current, 100e-9, 40e-6) == pytest.approx(40e-6)


def test_stays_below_takes_the_last_exit():
    time = np.linspace(0, 100e-6, 10001)
    bump = np.where((time > 60e-6) & (time < 70e-6), 1.0, 0.0)
    current = 1e-6 * np.exp(-time / 5e-6) + bump * 1e-6
    assert measure.stays_below(time, current, 0.5e-6, 0.0) == pytest.approx(70e-6, abs=0.02e-6)


def test_stays_below_ends_above_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.stays_below(time, 1e-6 + 0 * time, 100e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.stays_below(time, np.full(time.size, np.nan), 100e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.stays_below(time, 0 * time, 100e-9, 200e-6)


def test_moving_average_removes_step_ringing():
    # 1 nA under a ringing of 4 uA that flips sign at every 200 ns step
    time = np.arange(0, 200e-6, 200e-9)
    ringing = 4e-6 * np.where(np.arange(time.size) % 2, 1.0, -1.0)
    mean = measure.moving_average(time, 1e-9 + ringing, 2e-6)
    assert np.allclose(mean[20:-20], 1e-9, atol=0.05e-9)


def test_moving_average_of_a_ramp_has_no_lag():
    time = np.linspace(0, 100e-6, 1001)
    mean = measure.moving_average(time, time * 1e3, 10e-6)
    assert np.allclose(mean[100:-100], time[100:-100] * 1e3, rtol=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.moving_average(time, time, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.moving_average(time, time[:-1], 1e-6)
