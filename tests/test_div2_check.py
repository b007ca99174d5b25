import importlib.util

import numpy as np
import pytest

from sim import spice

spec = importlib.util.spec_from_file_location("div2_bench", spice.ROOT / "bench" / "div2.py")
div2 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(div2)

FIN = 4.0e9


def outputs(ratio=2.0, q_lag=0.25, swing=0.4):
    """Differential I and Q at FIN/ratio, Q behind I by q_lag of an output period."""
    stop = (div2.SETTLE_CYCLES + div2.MEASURE_CYCLES) / FIN
    t = np.linspace(0, stop, 20000)
    f_out = FIN / ratio
    i = swing / 2 * np.sin(2 * np.pi * f_out * t)
    q = swing / 2 * np.sin(2 * np.pi * f_out * (t - q_lag / f_out))
    return t, i, q


def test_quarter_period_divide_by_two_passes():
    assert div2.divides(*outputs(), FIN)


def test_q_ahead_of_i_fails():
    assert not div2.divides(*outputs(q_lag=0.75), FIN)


def test_i_and_q_in_phase_fails():
    assert not div2.divides(*outputs(q_lag=0.0), FIN)


def test_divide_by_one_and_by_four_fail():
    assert not div2.divides(*outputs(ratio=1.0), FIN)
    assert not div2.divides(*outputs(ratio=4.0), FIN)


def test_small_swing_fails():
    assert not div2.divides(*outputs(swing=0.1), FIN)


def test_stuck_output_fails():
    t, i, q = outputs()
    assert not div2.divides(t, i, np.full_like(q, 0.2), FIN)


def test_highest_stops_at_first_failure_in_either_order():
    passes = {1.8: True, 1.9: True, 2.0: False, 2.1: True, 2.2: True}
    assert div2.highest(passes) == 1.9
    assert div2.highest(dict(reversed(list(passes.items())))) == 1.9


def test_highest_of_failing_first_step_is_none():
    assert div2.highest({1.8: False, 1.9: True}) is None


def test_steps_are_100_mhz_from_start():
    steps = div2.steps()
    assert steps[0] == 1.8 and steps[-1] == div2.LAST_GHZ
    assert np.allclose(np.diff(steps), 0.1)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "div2.txt")


def test_garbled_data_file_fails(tmp_path):
    (tmp_path / "div2.txt").write_text("time v(ip) v(in)\n0 0.6\n1e-12 0.61\n")
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "div2.txt")


def test_coarse_steps_hold_both_ends_on_the_grid():
    coarse = div2.coarse_steps()
    assert coarse[0] == div2.START_GHZ and coarse[-1] == div2.LAST_GHZ
    assert set(coarse) <= set(div2.steps())
    assert max(np.diff(coarse)) <= div2.COARSE_EVERY * div2.STEP_GHZ + 1e-9


@pytest.mark.parametrize("limit", [1.75, 1.85, 2.2, 3.95, 4.05, 5.55, 6.05])
def test_search_finds_the_step_up_figure(tmp_path, monkeypatch, limit):
    tried = []

    def step(folder, ghz):
        tried.append(ghz)
        return ghz <= limit

    monkeypatch.setattr(div2, "run_step", step)
    monkeypatch.setattr(div2.spice, "run_folder", lambda: tmp_path)
    expected = div2.highest({ghz: ghz <= limit for ghz in div2.steps()})
    printed = []
    monkeypatch.setattr("builtins.print", lambda *words, **options: printed.append(" ".join(map(str, words))))
    div2.main()
    assert f"fin_high_ghz = {(expected or 0.0):.4g}" in printed
    assert len(tried) <= len(div2.coarse_steps()) + 2
