"""Start-up model: parameter file, ring tables, search rule and lock time on a synthetic ring."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import startup
from model.startup import RingTable, StartupError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import blocks as bench_blocks  # noqa: E402
import pll  # noqa: E402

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
    assert params["END_MARGIN"] == 1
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


def test_end_check_needs_a_count_of_margin(params):
    # a band that only just reaches the target leaves VCTRL on the rail
    assert startup.end_out_of_reach(0, 64, 0, params)
    assert not startup.end_out_of_reach(0, 63, 0, params)
    assert startup.end_out_of_reach(7, 64, 58, params)
    assert not startup.end_out_of_reach(7, 65, 58, params)


# filter

@pytest.mark.parametrize("dt", [1e-12, 3e-10, 1e-9, 20e-9])
@pytest.mark.parametrize("current, preset", [(55e-6, False), (-30e-6, False), (0.0, True), (40e-6, True)])
def test_filter_step_matches_the_matrix_exponential(dt, current, preset):
    from scipy.linalg import expm

    loop = startup.LoopValues()
    conductance = 1 / loop.r_preset if preset else 0.0
    level = 0.55
    r1, c1, c2 = loop.r1, loop.c1, loop.c2
    # the pump current and the preset's pull as a third state that stays at 1
    system = np.array([[-1 / (r1 * c2), 1 / (r1 * c2), current / c2],
                       [1 / (r1 * c1), -1 / (r1 * c1) - conductance / c1, conductance * level / c1],
                       [0.0, 0.0, 0.0]])
    start = (0.42, 0.61)
    expected = expm(system * dt) @ [*start, 1.0]
    stepped = startup.Filter(loop).step(start, dt, current, conductance, level)
    assert stepped == pytest.approx(expected[:2].tolist(), rel=0, abs=1e-12)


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


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("n_sel", range(5))
def test_double_rate_feedback_fails(params, corner, n_sel):
    # FB at twice its rate: at ss_hot, n_sel 2, band 0 counts exactly 64 at 0.30 V
    ring = RingTable.from_csv(startup.ROOT / "tests" / "cases" / "ring" / f"{corner}.csv")
    result = startup.start_up(ring, n_sel, params=params, feedback_rate=2.0)
    assert result.cal_fail and math.isnan(result.lock_us), result.probes


def scaled_start_up(ring, n_sel, params, scale, **options):
    plant = startup.Plant(ring, startup.LoopValues(), n_sel=n_sel, **options)
    plant.drift = scale
    return startup.Sequence(plant, params).run(n_sel)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("scale", [0.97, 0.98, 0.99, 1.01, 1.02, 1.03])
def test_double_rate_on_scaled_ring_fails(params, corner, scale):
    # with the ss_hot table 1 to 3% slow, band 0 passes the end-band check at n_sel 2 and only the ratio check stops it
    ring = RingTable.from_csv(startup.ROOT / "tests" / "cases" / "ring" / f"{corner}.csv")
    for n_sel in range(5):
        result = scaled_start_up(ring, n_sel, params, scale, feedback_rate=2.0)
        assert result.cal_fail and math.isnan(result.lock_us), (n_sel, result.probes)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("scale", [0.97, 0.98, 0.99, 1.01, 1.02, 1.03])
def test_ratio_check_quiet_on_scaled_ring(params, corner, scale):
    ring = RingTable.from_csv(startup.ROOT / "tests" / "cases" / "ring" / f"{corner}.csv")
    for n_sel in range(5):
        result = scaled_start_up(ring, n_sel, params, scale)
        low, high = startup.band_window(params, n_sel)
        if not low <= result.band <= high:
            # The band window's own cal_fail: the ss_hot table 3% slow needs band 7 at n_sel 2.
            assert (corner, scale, n_sel, result.band) == ("ss_hot", 0.97, 2, 7) and result.cal_fail
            continue
        assert not result.cal_fail and result.lock_us < 10, (n_sel, result.probes)


def test_ratio_share(params):
    # 64 windows of a ring at 2 x 16 x f_ref give 64 prescaled cycles; one TSPC count off moves it by 4
    assert not startup.ratio_wrong(64, 4, params)
    assert startup.ratio_wrong(60, 4, params) and startup.ratio_wrong(32, 4, params)
    assert not startup.ratio_wrong(46, 0, params) and startup.ratio_wrong(45, 0, params)


def test_double_rate_feedback_counts_twice(params):
    ring = synthetic_ring()
    single = startup.start_up(ring, 4, params=params)
    double = startup.start_up(ring, 4, params=params, feedback_rate=2.0)
    assert double.probes[0][0] == single.probes[0][0] == 4
    assert abs(double.probes[0][1] - 2 * single.probes[0][1]) <= 2


@pytest.mark.parametrize("rate", [0.0, -2.0, math.nan, "2"])
def test_feedback_rate_garbled_fails(rate):
    with pytest.raises(StartupError):
        startup.Plant(synthetic_ring(), feedback_rate=rate)


def held_open(offset, cycles=400):
    """Slips over cycles with the loop open and the ring offset from N x f_ref by the given share."""
    params = startup.read_parameters()
    ring = synthetic_ring()
    plant = startup.Plant(ring, n_sel=4, jitter_s=0.0)
    plant.drift = 3.2e9 * (1 + offset) / ring.f(4, 0.55)
    sequence = startup.Sequence(plant, params)
    sequence.cycles(2)
    before = sequence.slips
    sequence.cycles(cycles)
    return sequence.slips - before


def test_slips_known_answer_in_both_directions():
    assert held_open(0.0) == 0
    # 1% over 400 cycles is four FB periods gained or lost
    assert held_open(0.01) in (4, 5)
    assert held_open(-0.01) in (4, 5)
    assert held_open(0.0025) in (1, 2)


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


def test_band_drifts_one_figure_or_one_for_each_band():
    assert startup.band_drifts(5.0) == pytest.approx(5.0)
    by_band = {band: 2.0 + band for band in range(8)}
    assert startup.band_drifts(by_band) == pytest.approx(np.arange(2.0, 10.0))
    assert startup.band_drifts({str(band): value for band, value in by_band.items()}) == pytest.approx(
        np.arange(2.0, 10.0))
    assert startup.band_drifts([-1.0] * 8) == pytest.approx([-1.0] * 8)


@pytest.mark.parametrize("garbled", [[4.0] * 7, {band: 4.0 for band in range(7)}, [4.0] * 7 + [math.nan],
                                     "4.0x", None, 400.0, {"x": 4.0}])
def test_band_drifts_garbled_fail(garbled):
    with pytest.raises(StartupError):
        startup.band_drifts(garbled)


def test_temperature_scales_for_each_band():
    drift = [2.0] * 4 + [8.0] * 4
    cold, hot = startup.temperature_scales(drift, 125)
    assert cold == pytest.approx([1.02] * 4 + [1.08] * 4)
    assert hot == pytest.approx([1.0] * 8)
    cold, hot = startup.temperature_scales(drift, -40)
    assert cold == pytest.approx([1.0] * 8)
    assert hot == pytest.approx([0.98] * 4 + [0.92] * 4)
    with pytest.raises(StartupError):
        startup.temperature_scales(drift, 150)


def test_plant_scales_each_band_by_its_own_drift():
    ring = synthetic_ring()
    plant = startup.Plant(ring)
    plant.drift = np.arange(0.90, 1.29, 0.05)
    plant.set_controls(band=2)
    assert plant.ring_hz(0.55) == pytest.approx(1.0 * ring.f(2, 0.55))
    plant.set_controls(band=5)
    assert plant.ring_hz(0.55) == pytest.approx(1.15 * ring.f(5, 0.55))



def test_plant_scales_along_the_control_range():
    ring = synthetic_ring()
    plant = startup.Plant(ring)
    plant.drift = np.ones((8, 5))
    plant.drift[6] = [1.0, 0.98, 0.96, 0.94, 0.92]
    plant.set_controls(band=6)
    assert plant.ring_hz(0.30) == pytest.approx(ring.f(6, 0.30))
    assert plant.ring_hz(0.6125) == pytest.approx(0.95 * ring.f(6, 0.6125))
    plant.set_controls(band=5)
    assert plant.ring_hz(0.80) == pytest.approx(ring.f(5, 0.80))


def test_measured_scales_spread_over_the_table():
    ring = synthetic_ring()
    ratio = np.tile([1.00, 0.95, 0.90], (8, 1))
    ratio[2] = [1.10, 1.05, 1.00]
    scales = startup.measured_scales(ring, (0.30, 0.55, 0.80), ratio)
    assert scales.shape == (8, 5)
    assert scales[0] == pytest.approx([1.00, 0.975, 0.95, 0.925, 0.90])
    assert scales[2] == pytest.approx([1.10, 1.075, 1.05, 1.025, 1.00])


@pytest.mark.parametrize("vctrl, ratio", [((0.30, 0.55, 0.80), np.ones((7, 3))), ((0.30, 0.55, 0.80), np.ones(8)),
                                          ((0.30, 0.80, 0.55), np.ones((8, 3))),
                                          ((0.30, 0.55, 0.80), np.full((8, 3), math.nan)),
                                          ((0.30, 0.55, 0.80), np.full((8, 3), 92.0)),
                                          ((0.30, 0.55, 0.80), [["x"] * 3] * 8)])
def test_measured_scales_garbled_fail(vctrl, ratio):
    with pytest.raises(StartupError):
        startup.measured_scales(synthetic_ring(), vctrl, ratio)


def falling_top(falls):
    end = np.ones((8, 5))
    end[4] = falls
    return end


def band_four_apart(band_four, others):
    end = np.full(8, others)
    end[4] = band_four
    return end


# n_sel 4 calibrates on band 4, which must then reach 3.2 GHz with its top or its bottom 20% down, and only band
# 4's own drift may decide the hold
@pytest.mark.parametrize("end, holds", [
    (falling_top(np.linspace(1.0, 0.80, 5)), False),
    (falling_top(np.linspace(0.80, 1.0, 5)), True),
    (band_four_apart(0.96, 0.70), True),
    (band_four_apart(0.70, 0.96), False),
])
def test_hold_takes_the_calibrated_band_and_its_top_in_both_orders(params, end, holds):
    outcome = startup.hold_over_temperature(synthetic_ring(), 4, 1.0, end, params=params, ramp_us=5, steps=10)
    assert outcome["calibrated"] and outcome["band"] == 4
    assert outcome["held"] is holds
    assert bool(outcome["margin_pct"] > 0) is holds


def test_hold_margin_known_answer(params):
    # band 4 reaches 0.87 to 1.13 of 3.221 GHz, so 3.2 GHz lies 0.87 x 3.221 x 1.02 GHz away from its low end
    ring = synthetic_ring()
    outcome = startup.hold_over_temperature(ring, 4, 1.0, 1.02, params=params, ramp_us=5, steps=10)
    centre = 2.2e9 * 1.1 ** 4 * 1.02
    assert outcome["margin_pct"] == pytest.approx(100 * (3.2e9 - 0.87 * centre) / 3.2e9)
    assert outcome["held"] and outcome["vctrl_low"] <= outcome["vctrl_end"] < outcome["vctrl_start"]


def test_lock_time_us_holds_over_temperature(params):
    result = startup.lock_time_us(synthetic_ring(), params=params, drift_pct=[4.0] * 8, temp_c=27.0)
    holds = result["temperature_hold"]
    assert len(holds) == 10 and all(hold["held"] for hold in holds)
    assert {(hold["start_c"], hold["end_c"]) for hold in holds} == {(-40, 125), (125, -40)}
    assert not result["failed"]
    assert result["lock_time_us"] == max(case["lock_time_us"] for case in result["cases"])
    assert sum(case["case"].endswith(" C") for case in result["cases"]) == 10


@pytest.mark.parametrize("outcome, failed", [
    ({"calibrated": True, "band": 4, "held": False, "lock_time_us": 7.0}, "hold n_sel 2 from -40 to 125 C"),
    ({"calibrated": False, "band": 4, "held": False, "lock_time_us": math.nan}, "n_sel 2 at -40 C")])
def test_lock_time_us_fails_on_a_lost_hold(params, monkeypatch, outcome, failed):
    def hold(ring, n_sel, start, end, loop=None, params=None):
        if n_sel == 2 and np.all(np.asarray(start) > np.asarray(end)):
            return dict(outcome)
        return {"calibrated": True, "band": 4, "held": True, "lock_time_us": 7.0}

    monkeypatch.setattr(startup, "hold_over_temperature", hold)
    result = startup.lock_time_us(synthetic_ring(), params=params, drift_pct=4.0, temp_c=27.0)
    assert result["failed"] == [failed]
    assert result["lock_time_us"] == math.inf


def test_lock_time_us_garbled_drift_fails(params):
    with pytest.raises(StartupError):
        startup.lock_time_us(synthetic_ring(), params=params, drift_pct={0: 4.0}, temp_c=27.0)
    for scales in ((1.0,), (1.0, np.ones((8, 3))), (1.0, [math.nan] * 8), (-1.0, 1.0)):
        with pytest.raises(StartupError):
            startup.lock_time_us(synthetic_ring(), params=params, scales=scales)


# drift measurement and the bench's lines

def test_band_drift_known_answer_and_sign():
    assert bench_blocks.band_drift_pct(2.7e9, 2.5e9, 2.5e9) == pytest.approx(8.0)
    assert bench_blocks.band_drift_pct(2.5e9, 2.7e9, 2.5e9) == pytest.approx(-8.0)
    assert bench_blocks.band_drift_pct(2.7e9, 2.5e9, 2.7e9) == pytest.approx(100 * 0.2 / 2.7)


@pytest.mark.parametrize("cold, hot, at_corner", [(math.nan, 2.5e9, 2.5e9), (2.7e9, 0.0, 2.5e9),
                                                  ("2.7e9x", 2.5e9, 2.5e9), (2.7e9, None, 2.5e9)])
def test_band_drift_garbled_fails(cold, hot, at_corner):
    with pytest.raises(bench_blocks.BlockError):
        bench_blocks.band_drift_pct(cold, hot, at_corner)


def test_drift_needs_the_middle_point(tmp_path):
    vctrl = (0.30, 0.425, 0.60, 0.675, 0.80)
    bands = {band: bench_blocks.RingBand(vctrl, [2e9 + 1e8 * k for k in range(5)], [1.0] * 5)
             for band in range(8)}
    with pytest.raises(bench_blocks.BlockError, match="no point"):
        bench_blocks.measure_drift(tmp_path, bands)


def test_hold_outcome_lines():
    held = {"case": "hold n_sel 1 from -40 to 125 C", "calibrated": True, "band": 4, "held": True,
            "lost_at_share_of_ramp": None, "vctrl_start": 0.55, "vctrl_end": 0.7, "vctrl_low": 0.55,
            "vctrl_high": 0.71, "margin_pct": 2.5, "end_c": 125, "start_c": -40, "lock_time_us": 7.45}
    lost = dict(held, held=False, lost_at_share_of_ramp=0.8, margin_pct=-1.2)
    failed = {"case": held["case"], "calibrated": False, "band": 7, "held": False, "start_c": -40}
    assert "band 4, held" in pll.hold_outcome(held)
    assert "lost at 0.800 of the ramp" in pll.hold_outcome(lost) and "-1.20%" in pll.hold_outcome(lost)
    assert "no lock at -40 C" in pll.hold_outcome(failed)
    assert all("=" not in pll.hold_outcome(hold) for hold in (held, lost, failed))


def test_measure_drift_ratios_known_answer(tmp_path, monkeypatch):
    vctrl = (0.30, 0.425, 0.55, 0.675, 0.80)
    bands = {band: bench_blocks.RingBand(vctrl, [2.0e9, 2.2e9, 2.5e9, 2.8e9, 3.0e9], [1.0] * 5) for band in range(8)}

    # cold runs 4% fast and hot 6% slow at the top only, 1% and 2% elsewhere
    def point(folder, band, v, guess, bias, temp):
        at_corner = dict(zip(vctrl, bands[band].frequency))[v]
        change = (0.04 if temp < 0 else -0.06) if v == 0.80 else (0.01 if temp < 0 else -0.02)
        return at_corner * (1 + change), 0.5, 1.0

    monkeypatch.setattr(bench_blocks.ring, "point", point)
    monkeypatch.setattr(bench_blocks.ring, "bias_lines", lambda: "")
    found = bench_blocks.measure_drift(tmp_path, bands)
    assert found["vctrl"] == [0.30, 0.55, 0.80]
    assert np.array(found["cold"]) == pytest.approx(np.tile([1.01, 1.01, 1.04], (8, 1)))
    assert np.array(found["hot"]) == pytest.approx(np.tile([0.98, 0.98, 0.94], (8, 1)))
    assert np.array(found["drift"]) == pytest.approx(np.tile([3.0, 3.0, 10.0], (8, 1)))
