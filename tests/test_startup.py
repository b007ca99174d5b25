"""Start-up model: parameter file, ring tables, search rule and lock time on a synthetic ring."""

import math

import numpy as np
import pytest

from model import startup
from model.startup import RingTable, StartupError

VCTRL = (0.30, 0.425, 0.55, 0.675, 0.80)


def synthetic_ring(scale=1.0):
    """Bands 10% apart at VMID, each tuning 13% either way over the control range."""
    centre = 2.2e9 * scale * 1.10 ** np.arange(8)
    spread = np.linspace(-0.13, 0.13, len(VCTRL))
    return RingTable(np.array(VCTRL), centre[:, None] * (1 + spread[None, :]))


def write_table(path, ring, drop_band=None):
    lines = ["band,vctrl,frequency"]
    for band in range(8):
        if band == drop_band:
            continue
        lines += [f"{band},{v:.3f},{f:.6e}" for v, f in zip(ring.vctrl, ring.frequency[band])]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def params():
    return startup.read_parameters()


# parameter file

def test_parameters_read(params):
    assert params["WINDOW_CYCLES"] == 64
    assert params["COUNT_MAX"] == 255
    assert all(f"BAND_MIN_{n}" in params for n in range(5))


def test_parameter_missing_fails(tmp_path):
    text = startup.PARAMETERS.read_text().replace("localparam int CLOSE_CYCLES = 150;\n", "")
    (tmp_path / "p.svh").write_text(text)
    with pytest.raises(StartupError, match="CLOSE_CYCLES"):
        startup.read_parameters(tmp_path / "p.svh")


def test_parameter_garbled_fails(tmp_path):
    text = startup.PARAMETERS.read_text().replace("CLOSE_CYCLES = 150;", "CLOSE_CYCLES = 15O;")
    (tmp_path / "p.svh").write_text(text)
    with pytest.raises(StartupError, match="not a constant line"):
        startup.read_parameters(tmp_path / "p.svh")


def test_parameter_file_missing_fails(tmp_path):
    with pytest.raises(StartupError):
        startup.read_parameters(tmp_path / "none.svh")


def test_band_windows_match_ring_tables(params):
    tables = [RingTable.from_csv(startup.ROOT / "tests" / "cases" / "ring" / f"{corner}.csv")
              for corner in ("tt", "ss_hot", "ff_cold")]
    windows = startup.band_windows(tables, params)
    for n_sel, (low, high) in windows.items():
        assert (params[f"BAND_MIN_{n_sel}"], params[f"BAND_MAX_{n_sel}"]) == (low, high)


# ring table

def test_ring_table_round_trip(tmp_path):
    ring = synthetic_ring()
    write_table(tmp_path / "ring.csv", ring)
    read = RingTable.from_csv(tmp_path / "ring.csv")
    assert read.f(3, 0.55) == pytest.approx(2.2e9 * 1.1 ** 3, rel=1e-6)
    assert read.f(0, 0.10) == pytest.approx(read.f(0, 0.30))


def test_ring_table_missing_band_fails(tmp_path):
    write_table(tmp_path / "ring.csv", synthetic_ring(), drop_band=5)
    with pytest.raises(StartupError, match="bands"):
        RingTable.from_csv(tmp_path / "ring.csv")


def test_ring_table_garbled_fails(tmp_path):
    write_table(tmp_path / "ring.csv", synthetic_ring())
    text = (tmp_path / "ring.csv").read_text().replace("0.550,", "0.55x,", 1)
    (tmp_path / "ring.csv").write_text(text)
    with pytest.raises(StartupError):
        RingTable.from_csv(tmp_path / "ring.csv")


def test_ring_table_falling_tuning_fails():
    ring = synthetic_ring()
    with pytest.raises(StartupError, match="rise"):
        RingTable(ring.vctrl, ring.frequency[:, ::-1])


# search rule

def test_choose_band_picks_the_nearer_count(params):
    assert startup.choose_band(3, True, 62, 70, params) == 3
    assert startup.choose_band(3, True, 56, 66, params) == 4
    assert startup.choose_band(3, True, 60, 68, params) == 3   # a tie keeps the slower band
    assert startup.choose_band(0, False, 0, 80, params) == 0
    assert startup.choose_band(7, True, 60, 255, params) == 7


def test_probe_valid_rejects_stopped_and_falling_counts(params):
    assert startup.probe_valid(60, True, 55, 255, False, params)
    assert not startup.probe_valid(0, False, 0, 255, False, params)
    assert not startup.probe_valid(50, True, 55, 255, False, params)   # slower than a lower band
    assert not startup.probe_valid(70, False, 0, 66, True, params)     # band 0 faster than band 1


def test_end_check(params):
    assert startup.end_out_of_reach(0, 66, 0, params)
    assert not startup.end_out_of_reach(0, 61, 0, params)
    assert startup.end_out_of_reach(0, 3, 0, params)
    assert startup.end_out_of_reach(7, 62, 58, params)
    assert not startup.end_out_of_reach(7, 67, 58, params)
    assert not startup.end_out_of_reach(7, 40, 58, params)   # erratic, taken as too fast


# start-up runs

def sequence_us(params, end_check=False, probes=3):
    """Power-up to LOCK when the first two lock windows are exact, in the model's own step order."""
    step = params["SETTLE_CYCLES"] + params["WINDOW_CYCLES"] + 1 + params["READ_CYCLES"] + 1
    cycles = (startup.Sequence.START_CYCLES + params["BIAS_CYCLES"] + probes * step + 1 + params["CLOSE_CYCLES"]
              + (params["LOCK_WINDOWS"] - 1) * params["WINDOW_CYCLES"]
              + params["WINDOW_CYCLES"] + params["READ_CYCLES"] + 1)
    if end_check:
        cycles += params["END_SETTLE_CYCLES"] + params["WINDOW_CYCLES"] + 1 + params["READ_CYCLES"] + 1
    return cycles * 10e-3 + startup.Sequence.LOCK_CROSSING_S * 1e6


def test_start_up_locks_on_a_band_that_reaches(params):
    ring = synthetic_ring()
    result = startup.start_up(ring, 4, params=params)
    low, high = ring.reach(result.band)
    assert not result.cal_fail
    assert low <= 3.2e9 <= high
    assert result.lock_us == pytest.approx(sequence_us(params), abs=0.011)
    assert result.settled_us < result.lock_us
    tail = [error for moment, error in result.phase_error_ps if moment > result.lock_time_us]
    assert tail and max(abs(error) for error in tail) <= startup.SETTLED_PS


def test_end_band_adds_its_check(params):
    # 2.4 GHz sits 10% of the tuning range into band 0
    ring = synthetic_ring(2.4e9 / (2.2e9 * (0.87 + 0.1 * 0.26)))
    result = startup.start_up(ring, 0, params=params)
    assert result.band == 0 and result.end_check and not result.cal_fail
    assert result.lock_us == pytest.approx(sequence_us(params, end_check=True, probes=4), abs=0.011)


def test_relock_after_power_down(params):
    ring = synthetic_ring()
    first = startup.start_up(ring, 4, params=params)
    again = startup.relock_after_power_down(ring, 4, params=params, off_us=2.0)
    assert not again.cal_fail and again.band == first.band
    # timed from the moment run returns, with the bias step starting from a filter near 0 V
    assert again.lock_us == pytest.approx(first.lock_us, abs=0.05)
    assert 0 <= again.settled_us < again.lock_us


def test_relock_is_timed_from_leaving_power_down(params):
    ring = synthetic_ring()
    short = startup.relock_after_power_down(ring, 4, params=params, off_us=1.0)
    long = startup.relock_after_power_down(ring, 4, params=params, off_us=8.0)
    assert short.lock_us == pytest.approx(long.lock_us, abs=0.05)


def test_reference_far_off_fails(params):
    result = startup.start_up(synthetic_ring(), 4, params=params, f_ref=20e6)
    assert result.cal_fail and math.isnan(result.lock_us)


def test_worst_case_in_both_orders():
    fast = {"case": "a", "lock_time_us": 6.8}
    slow = {"case": "b", "lock_time_us": 8.7}
    never = {"case": "c", "lock_time_us": math.nan}
    assert startup.worst_case([fast, slow])["case"] == "b"
    assert startup.worst_case([slow, fast])["case"] == "b"
    assert startup.worst_case([never, slow])["case"] == "c"
    assert startup.worst_case([slow, never])["case"] == "c"
    with pytest.raises(StartupError):
        startup.worst_case([])


def test_lock_time_us_worst_over_cases(params):
    result = startup.lock_time_us(synthetic_ring(), params=params)
    assert not result["failed"]
    times = [case["lock_time_us"] for case in result["cases"]]
    assert result["lock_time_us"] == max(times)
    assert {case["case"] for case in result["cases"]} >= {"end band 0", "end band 7", "relock after power-down"}
    assert all(case["end_check"] for case in result["cases"] if case["case"].startswith("end band"))


def test_blocks_without_ring_fail():
    with pytest.raises(StartupError):
        startup.lock_time_us({"pump": 1})


# calibrated at one temperature end, held at the other

def test_temperature_scales():
    cold, hot = startup.temperature_scales(16.5, 27)
    assert cold == pytest.approx(1.067)
    assert hot == pytest.approx(0.902)
    assert startup.temperature_scales(10, 125) == pytest.approx((1.10, 1.0))


def test_small_drift_holds_and_large_drift_loses_lock(params):
    ring = synthetic_ring()
    held = startup.hold_over_temperature(ring, 4, 1.02, 0.98, params=params, ramp_us=5, steps=10)
    assert held["calibrated"] and held["held"]
    assert held["vctrl_end"] > held["vctrl_start"]
    # 30% is past any band's tuning, so the loop rails and slips
    lost = startup.hold_over_temperature(ring, 4, 1.15, 0.85, params=params, ramp_us=5, steps=10)
    assert lost["calibrated"] and not lost["held"]


def test_lock_time_us_takes_the_loop_from_loop_for(params):
    from model.loop import LoopParameters

    calls = []

    def loop_for(band, n):
        calls.append((band, n))
        return LoopParameters(icp=55e-6, r1=10e3, c1=20e-12, c2=0.65e-12, kvco=1.5e9, n=n)

    result = startup.lock_time_us({"ring": synthetic_ring()}, loop_for=loop_for, params=params)
    assert not result["failed"]
    assert (3, 32) in calls and any(band != 3 for band, _ in calls)
