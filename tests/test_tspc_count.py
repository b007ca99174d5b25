import importlib.util

import numpy as np
import pytest

from sim import measure, spice

spec = importlib.util.spec_from_file_location("tspc_bench", spice.ROOT / "bench" / "tspc.py")
tspc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tspc)

VDD = 1.2
FIN = 2.0e9


def square(t, period, start=0.0):
    return np.where(((t - start) % period) < period / 2, VDD, 0.0)


def waveforms(output_periods, cycles=None):
    """Input clock at FIN and an output whose periods are the given numbers of input cycles."""
    period = 1 / FIN
    total = sum(output_periods) if cycles is None else cycles
    t = np.linspace(0, total * period, total * 64 + 1)
    clock = square(t, period, start=period / 4)
    output = np.zeros_like(t)
    edge = 0.3 * period
    for length in output_periods:
        high = (t >= edge) & (t < edge + length * period / 2)
        output[high] = VDD
        edge += length * period
    return t, clock, output


def run(lengths, ratio, cycles=None):
    t, clock, output = waveforms(lengths, cycles)
    errors, _ = tspc.period_errors(t, clock, output, ratio, VDD, settle_periods=1, periods=4)
    return errors


def test_exact_divide_by_fourteen_passes():
    assert run([14] * 7, 14) == 0


def test_one_long_period_counts_once():
    assert run([14, 14, 14, 15, 14, 14, 14], 14) == 1


@pytest.mark.parametrize("ratio, seen", [(13, 14), (14, 13), (12, 16), (16, 12)])
def test_wrong_ratio_counts_every_period(ratio, seen):
    assert run([seen] * 7, ratio) >= 4


def test_stopped_output_counts_as_missing():
    t, clock, _ = waveforms([14] * 7)
    errors, _ = tspc.period_errors(t, clock, np.zeros_like(t), 14, VDD, settle_periods=1, periods=4)
    assert errors == 4


def test_stopped_clock_raises():
    t, _, output = waveforms([14] * 7)
    with pytest.raises(measure.MeasureError):
        tspc.period_errors(t, np.zeros_like(t), output, 14, VDD)


def test_garbled_waveform_raises():
    t, clock, output = waveforms([14] * 7)
    output[100] = np.nan
    with pytest.raises(measure.MeasureError):
        tspc.period_errors(t, clock, output, 14, VDD)
