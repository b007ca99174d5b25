import importlib.util

import numpy as np
import pytest

from sim import measure, spice

spec = importlib.util.spec_from_file_location("iq_post", spice.ROOT / "bench" / "iq_post.py")
iq_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(iq_post)

PERIOD = 625e-12
STOP = iq_post.SETTLE + 24 * PERIOD


def outputs(skews=(0, 0, 0, 0), highs=(0.5, 0.5, 0.5, 0.5), slope=0.0):
    """Four 0 to 1.2 V clocks a quarter period apart. slope moves each one's duty by that share per second."""
    t = np.arange(0.0, STOP, 0.5e-12)
    signals = {}
    for index, name in enumerate(iq_post.PHASES):
        phase = np.mod(t - index * PERIOD / 4 - skews[index], PERIOD) / PERIOD
        signals[name] = np.where(phase < highs[index] + slope * t, 1.2, 0.0)
    return t, signals


def test_ideal_outputs():
    t, signals = outputs()
    found = iq_post.figures(t, signals, 0.6)
    assert found["quad_error_deg"] == pytest.approx(0.0, abs=0.2)
    assert found["duty_min_pct"] == pytest.approx(50.0, abs=0.1)
    assert found["duty_max_pct"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("highs, low, high", [((0.5, 0.47, 0.5, 0.52), 47.0, 52.0),
                                              ((0.52, 0.5, 0.47, 0.5), 47.0, 52.0)])
def test_duty_extremes_in_both_orders(highs, low, high):
    t, signals = outputs(highs=highs)
    found = iq_post.figures(t, signals, 0.6)
    assert found["duty_min_pct"] == pytest.approx(low, abs=0.1)
    assert found["duty_max_pct"] == pytest.approx(high, abs=0.1)


def test_known_skew():
    # 10 ps on Q is 5.76 degrees at 1.6 GHz
    t, signals = outputs(skews=(0, 10e-12, 0, 0))
    assert iq_post.figures(t, signals, 0.6)["quad_error_deg"] == pytest.approx(5.76, abs=0.1)


def test_swapped_i_and_q_is_caught():
    t, signals = outputs()
    signals["i"], signals["q"] = signals["q"], signals["i"]
    assert iq_post.figures(t, signals, 0.6)["quad_error_deg"] > 80


def test_duty_still_moving_fails():
    t, signals = outputs(slope=2e-3 / 10e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        iq_post.figures(t, signals, 0.6)


def test_stopped_output_fails():
    t, signals = outputs()
    signals["qb"] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        iq_post.figures(t, signals, 0.6)
