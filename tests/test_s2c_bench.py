import importlib.util
import re

import numpy as np
import pytest

from sim import measure, spice

spec = importlib.util.spec_from_file_location("s2c_bench", spice.ROOT / "bench" / "s2c.py")
s2c = importlib.util.module_from_spec(spec)
spec.loader.exec_module(s2c)

PERIOD = 1 / s2c.FREQUENCY


def square(duty, start=0.0, edge=20e-12, odd=None):
    """A 0 to 1.2 V clock at the bench's frequency with straight edges, high for duty percent of each period after
    start as read at 0.6 V. odd maps a cycle number to another duty for that cycle."""
    stop = s2c.SETTLE + (s2c.MEASURE_CYCLES + 1) * PERIOD
    points = []
    for cycle in range(int(stop / PERIOD) + 2):
        rise = start + cycle * PERIOD
        fall = rise + PERIOD * (odd or {}).get(cycle, duty) / 100
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, 1.2), (fall - edge / 2, 1.2), (fall + edge / 2, 0.0)]
    t = np.arange(0, stop, PERIOD / 400)
    return t, np.interp(t, *zip(*points))


@pytest.mark.parametrize("duty", [40.0, 50.0, 53.0])
def test_known_duty(duty):
    t, v = square(duty)
    low, high, error = s2c.duty_error(t, v, 0.6, s2c.SETTLE)
    assert low == pytest.approx(duty, abs=0.3) and high == pytest.approx(duty, abs=0.3)
    assert error == pytest.approx(abs(duty - 50), abs=0.3)


def test_inverted_output_reads_the_complement():
    t, v = square(40.0)
    low, _, _ = s2c.duty_error(t, 1.2 - v, 0.6, s2c.SETTLE)
    assert low == pytest.approx(60.0, abs=0.3)


def test_edges_before_the_settle_window_are_ignored():
    t, v = square(50.0)
    v = np.where(t < s2c.SETTLE, np.where(((t / PERIOD) % 1.0) < 0.3, 1.2, 0.0), v)
    low, high, _ = s2c.duty_error(t, v, 0.6, s2c.SETTLE)
    assert low == pytest.approx(50.0, abs=0.3) and high == pytest.approx(50.0, abs=0.3)


def test_stuck_output_fails():
    t, _ = square(50.0)
    with pytest.raises(measure.MeasureError):
        s2c.duty_error(t, np.full_like(t, 1.2), 0.6, s2c.SETTLE)


def test_garbled_waveform_fails():
    t, v = square(50.0)
    v[-len(v) // 20] = np.nan
    with pytest.raises(measure.MeasureError):
        s2c.duty_error(t, v, 0.6, s2c.SETTLE)


def pwl_points(line):
    values = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_drive_is_balanced_and_complementary():
    low, high = 0.7, 1.1
    middle = (low + high) / 2
    tp, vp = pwl_points(s2c.source("p", "a", low, high, 130e-12, 0.0))
    tn, vn = pwl_points(s2c.source("n", "b", low, high, 130e-12, PERIOD / 2))
    assert np.all(np.diff(tp) > 0) and np.all(np.diff(tn) > 0)
    assert vp.min() == pytest.approx(low) and vp.max() == pytest.approx(high)
    t = np.linspace(s2c.SETTLE, s2c.SETTLE + s2c.MEASURE_CYCLES * PERIOD, 40001)
    p, n = np.interp(t, tp, vp), np.interp(t, tn, vn)
    low, high, _ = s2c.duty_error(t, p - n, 0.0, s2c.SETTLE)
    assert low == pytest.approx(50.0, abs=0.1) and high == pytest.approx(50.0, abs=0.1)
    assert np.max(np.abs(p + n - 2 * middle)) < 1e-4


def test_unknown_process_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(spice.SimulationError):
        s2c.drive_levels()


@pytest.mark.parametrize("odd", [45.0, 56.0])
def test_bad_cycles_set_the_error(odd):
    first = int(s2c.SETTLE / PERIOD) + 3
    t, v = square(50.0, odd={first: odd, first + s2c.MEASURE_CYCLES // 2: odd})
    _, _, error = s2c.duty_error(t, v, 0.6, s2c.SETTLE)
    assert error == pytest.approx(abs(odd - 50), abs=0.1)


def test_held_drive_ends_at_its_mean():
    low, high = 0.7, 1.1
    t, v = pwl_points(s2c.source("p", "a", low, high, 130e-12, 0.0, s2c.HOLD_START))
    assert t[-1] <= s2c.HOLD_START
    assert v[-1] == pytest.approx((low + high) / 2)
    assert np.sum(np.diff(np.sign(v - (low + high) / 2)) > 0) > 50


def test_still_output_has_no_held_edges():
    t = np.linspace(0, s2c.HOLD_STOP, 30001)
    assert s2c.held_edges(t, np.full_like(t, 1.15), 0.6) == []


def test_oscillating_output_shows_its_held_edges():
    # 21 MHz, as the earlier duty loop oscillated with its clock stopped
    t = np.linspace(0, s2c.HOLD_STOP, 300001)
    v = np.where(np.sin(2 * np.pi * 21e6 * t) > 0, 1.2, 0.0)
    edges = s2c.held_edges(t, v, 0.6)
    assert len(edges) == 2 or len(edges) == 3
    assert min(edges) >= s2c.HOLD_STOP - s2c.HOLD_WATCH


def test_garbled_held_waveform_fails():
    t = np.linspace(0, s2c.HOLD_STOP, 3001)
    v = np.full_like(t, 0.0)
    v[-5] = np.nan
    with pytest.raises(measure.MeasureError):
        s2c.held_edges(t, v, 0.6)
