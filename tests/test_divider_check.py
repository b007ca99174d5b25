import importlib.util

import numpy as np
import pytest

from sim import measure, spice

spec = importlib.util.spec_from_file_location("divider_bench", spice.ROOT / "bench" / "divider.py")
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)

FIN = 3.2e9


def outputs(ratio=2.0, q_lag=0.25, swing=0.4, stuck_q=False):
    """Differential I and Q at fin/ratio, Q behind I by q_lag of an output period."""
    stop = (divider.SETTLE_CYCLES + divider.MEASURE_CYCLES) / FIN
    t = np.linspace(0, stop, 20000)
    f_out = FIN / ratio
    i = swing / 2 * np.sin(2 * np.pi * f_out * t)
    q = np.full_like(t, swing / 2) if stuck_q else swing / 2 * np.sin(2 * np.pi * f_out * (t - q_lag / f_out))
    common = np.full_like(t, 0.7)
    return {"time": t, "v(xquad.ip)": common + i / 2, "v(xquad.in)": common - i / 2,
            "v(xquad.qp)": common + q / 2, "v(xquad.qn)": common - q / 2}


def test_quarter_period_divide_by_two_passes():
    assert divider.divides(outputs(), FIN)


@pytest.mark.parametrize("case", [
    {"ratio": 4.0}, {"ratio": 1.9}, {"q_lag": -0.25}, {"q_lag": 0.0}, {"swing": 0.02}, {"stuck_q": True},
])
def test_wrong_division_fails(case):
    assert not divider.divides(outputs(**case), FIN)


def test_garbled_waveform_raises():
    data = outputs()
    data["v(xquad.ip)"][15000] = np.nan
    with pytest.raises(measure.MeasureError):
        divider.divides(data, FIN)


def test_sweep_steps_at_most_100_mhz_across_the_rows():
    points = divider.sweep_points()
    span = [ghz for ghz in points if 1.8 <= ghz <= 4.0]
    assert span[0] == 1.8 and span[-1] == 4.0
    assert max(np.diff(span)) <= 0.1 + 1e-9
    assert min(points) < 1.8 and max(points) > 4.0


def test_span_only_counts_each_step_that_does_not_divide(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(divider, "simulate", lambda folder, fin, amplitude: fin)
    monkeypatch.setattr(divider, "divides", lambda data, fin: abs(fin - 2.4e9) > 1 and abs(fin - 3.9e9) > 1)
    assert divider.span_only(tmp_path, 0.125) == 0
    out, err = capsys.readouterr()
    assert out.strip() == "span_misses = 2"
    assert "2.4" in err and "3.9" in err


def test_span_only_fails_when_a_run_fails(monkeypatch, tmp_path):
    def broken(folder, fin, amplitude):
        raise divider.spice.SimulationError("no data")
    monkeypatch.setattr(divider, "simulate", broken)
    with pytest.raises(Exception, match="no data"):
        divider.span_only(tmp_path, 0.125)
