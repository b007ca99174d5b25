import importlib.util
import re

import numpy as np
import pytest

from sim import measure, spice

spec = importlib.util.spec_from_file_location("s2c_bench", spice.ROOT / "bench" / "s2c.py")
s2c = importlib.util.module_from_spec(spec)
spec.loader.exec_module(s2c)

PERIOD = 1 / s2c.FREQUENCY


def square(duty, start=0.0):
    """A 0 to 1.2 V clock at the bench's frequency, high for duty percent of each period after start."""
    t = np.arange(0, s2c.SETTLE + (s2c.MEASURE_CYCLES + 1) * PERIOD, PERIOD / 400)
    phase = ((t - start) / PERIOD) % 1.0
    return t, np.where(phase < duty / 100, 1.2, 0.0)


@pytest.mark.parametrize("duty", [40.0, 50.0, 53.0])
def test_known_duty(duty):
    t, v = square(duty)
    measured, error = s2c.duty_error(t, v, 0.6, s2c.SETTLE)
    assert measured == pytest.approx(duty, abs=0.3)
    assert error == pytest.approx(abs(duty - 50), abs=0.3)


def test_inverted_output_reads_the_complement():
    t, v = square(40.0)
    measured, _ = s2c.duty_error(t, 1.2 - v, 0.6, s2c.SETTLE)
    assert measured == pytest.approx(60.0, abs=0.3)


def test_edges_before_the_settle_window_are_ignored():
    t, v = square(50.0)
    v = np.where(t < s2c.SETTLE, np.where(((t / PERIOD) % 1.0) < 0.3, 1.2, 0.0), v)
    measured, _ = s2c.duty_error(t, v, 0.6, s2c.SETTLE)
    assert measured == pytest.approx(50.0, abs=0.3)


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
    duty, _ = s2c.duty_error(t, p - n, 0.0, s2c.SETTLE)
    assert duty == pytest.approx(50.0, abs=0.1)
    assert np.max(np.abs(p + n - 2 * middle)) < 1e-4


def test_unknown_process_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(spice.SimulationError):
        s2c.drive_levels()
