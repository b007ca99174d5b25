import importlib.util

import numpy as np
import pytest

from sim import measure, spice

spec = importlib.util.spec_from_file_location("pump_bench", spice.ROOT / "bench" / "pump.py")
pump = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pump)


def test_mismatch_of_known_currents():
    up = np.array([36e-6, 37e-6, 37e-6])
    down = np.array([37e-6, 37e-6, 35e-6])
    assert pump.mismatch_pct(up, down) == pytest.approx(200 * 2 / 72, rel=1e-6)


def test_mismatch_picks_the_worst_in_either_order():
    small, large = np.array([36e-6, 36e-6]), np.array([36e-6, 40e-6])
    assert pump.mismatch_pct(small, large) == pytest.approx(pump.mismatch_pct(large, small))
    assert pump.mismatch_pct(small, large) == pytest.approx(200 * 4 / 76, rel=1e-6)


def test_mismatch_of_garbled_sweeps_raises():
    with pytest.raises(measure.MeasureError):
        pump.mismatch_pct(np.array([1e-6, np.nan]), np.array([1e-6, 1e-6]))
    with pytest.raises(measure.MeasureError):
        pump.mismatch_pct(np.array([1e-6]), np.array([1e-6, 1e-6]))


def pulses(t, starts, width, current):
    return sum(np.where((t >= s) & (t < s + width), current, 0.0) for s in starts)


def test_cycle_charges_of_known_pulses():
    t = np.linspace(0, 40e-9, 40001)
    current = pulses(t, [2e-9, 12e-9, 22e-9], 400e-12, 37e-6)
    charges = pump.cycle_charges(t, current, [0.0, 10e-9, 20e-9], 10e-9)
    assert charges == pytest.approx(np.full(3, 37e-6 * 400e-12), rel=0.01)


def test_slow_first_cycle_shows():
    assert pump.first_cycle_error_pct([7e-15, 14e-15, 14.8e-15]) == pytest.approx(100 * 7.8 / 14.8)
    assert pump.first_cycle_error_pct([-14.8e-15, -14e-15, -14.8e-15]) == pytest.approx(0.0)


def test_window_outside_the_run_raises():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        pump.cycle_charges(t, np.zeros_like(t), [15e-9], 10e-9)


def test_band_law_is_the_drawn_one():
    assert pump.law(3) == 1.0
    assert pump.law(7) == pytest.approx(55 / 51)
    assert pump.law(0) == pytest.approx(48 / 51)


def settled_line(gain, offset, lags=(400e-12, -400e-12, 0.0)):
    return {lag: gain * (lag - offset) for lag in lags}


def test_offset_of_a_known_line():
    assert pump.offset_ps(settled_line(37e-6, 12e-12)) == pytest.approx(12.0, rel=1e-9)


def test_offset_sign_follows_the_zero_lag_charge():
    assert pump.offset_ps({400e-12: 16e-15, -400e-12: -18e-15, 0.0: 1e-15}) < 0
    assert pump.offset_ps({400e-12: 18e-15, -400e-12: -16e-15, 0.0: -1e-15}) > 0
    assert pump.offset_ps(settled_line(37e-6, -68e-12)) == pytest.approx(-68.0, rel=1e-9)


def test_offset_of_garbled_charges_raises():
    with pytest.raises(measure.MeasureError):
        pump.offset_ps({400e-12: 16e-15, -400e-12: -16e-15})
    with pytest.raises(measure.MeasureError):
        pump.offset_ps({400e-12: np.nan, -400e-12: -16e-15, 0.0: 0.0})
    with pytest.raises(measure.MeasureError):
        pump.offset_ps({400e-12: -16e-15, -400e-12: 16e-15, 0.0: 1e-15})
