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
