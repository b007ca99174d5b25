import importlib.util

import numpy as np
import pytest

from sim import spice

spec = importlib.util.spec_from_file_location("powerdown_bench", spice.ROOT / "bench" / "powerdown.py")
powerdown = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerdown)

VDD = 1.2


def run(ring_ua=3.0, core_ua=5.0, high=(), stop=20e-9):
    """Supply currents as ngspice signs them (into the positive node) and four outputs, some of them left high."""
    t = np.linspace(0, stop, 2001)
    data = {"time": t, "i(vring)": np.full_like(t, -ring_ua * 1e-6), "i(vcore)": np.full_like(t, -core_ua * 1e-6)}
    for name in powerdown.OUTPUTS:
        data[f"v({name})"] = np.full_like(t, 0.9 if name in high else 0.01)
    return data


def test_currents_and_low_outputs():
    currents, high = powerdown.figures(run(), VDD)
    assert currents["vring"] == pytest.approx(3e-6) and currents["vcore"] == pytest.approx(5e-6)
    assert high == 0


def test_only_the_last_window_counts():
    data = run()
    early = data["time"] < 5e-9
    data["i(vcore)"][early] = -1e-3
    currents, _ = powerdown.figures(data, VDD)
    assert currents["vcore"] == pytest.approx(5e-6)


@pytest.mark.parametrize("high", [("clk_i",), ("clk_qb", "clk_q")])
def test_outputs_left_high_are_counted(high):
    assert powerdown.figures(run(high=high), VDD)[1] == len(high)


def test_short_run_fails():
    with pytest.raises(spice.SimulationError):
        powerdown.figures(run(stop=5e-9), VDD)


def test_missing_output_fails():
    data = run()
    del data["v(clk_q)"]
    with pytest.raises(spice.SimulationError):
        powerdown.figures(data, VDD)
