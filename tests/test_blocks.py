import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import blocks  # noqa: E402
import loop as loop_bench  # noqa: E402
import pll  # noqa: E402
from model import loop  # noqa: E402

VCTRL = np.array([0.30, 0.425, 0.55, 0.675, 0.80])


def ring_band(f_mid, tuning=0.56, curvature=0.0):
    """A band with relative tuning `tuning` per volt at 0.55 V and some bow."""
    offset = VCTRL - 0.55
    frequency = f_mid * (1 + tuning * offset + curvature * offset ** 2)
    return blocks.RingBand(VCTRL, frequency, 1.2 - 0.4 * VCTRL)


def ring_table(step=1.09, tuning=0.56):
    return {band: ring_band(2.15e9 * step ** band, tuning) for band in range(8)}


# per-cycle charge

def test_cycle_charge_of_known_pulses():
    t = np.linspace(0, 40e-9, 40001)
    current = np.zeros_like(t)
    # 36 uA for 100 ps in the first cycle, -36 uA for 200 ps in the second, 10 uA for 50 ps in the third
    for start, width, level in ((5e-9, 100e-12, 36e-6), (15e-9, 200e-12, -36e-6), (25e-9, 50e-12, 10e-6)):
        current[(t >= start) & (t < start + width)] = level
    charge = blocks.cycle_charge(t, current, [5e-9, 15e-9, 25e-9])
    assert charge == pytest.approx([3.6e-15, -7.2e-15, 0.5e-15], rel=0.02)


def test_cycle_charge_window_outside_run_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(blocks.BlockError):
        blocks.cycle_charge(t, np.zeros_like(t), [17e-9])
    with pytest.raises(blocks.BlockError):
        blocks.cycle_charge(t[::-1], np.zeros_like(t), [10e-9])


# pump curve figures

def pump_curve(up=36e-6, down=36e-6, offset=0.0, dead=0.0, first=1.0):
    error = 1e-12 * np.array(blocks.PUMP_ERRORS_PS, dtype=float)
    shifted = error - offset
    live = np.sign(shifted) * np.maximum(np.abs(shifted) - dead / 2, 0)
    charge = np.where(live > 0, up * live, down * live)
    charge[0] *= first
    return error, charge


def test_pump_gain_and_offset():
    figures = blocks.pump_figures(*pump_curve(offset=12e-12))
    assert figures["gain"] == pytest.approx(36e-6, rel=0.01)
    assert figures["offset"] == pytest.approx(12e-12, abs=1e-12)
    assert figures["dead_zone"] == 0
    assert abs(figures["mismatch_pct"]) < 0.5


@pytest.mark.parametrize("up, down, sign", [(40e-6, 32e-6, 1), (32e-6, 40e-6, -1)])
def test_pump_mismatch_in_both_orders(up, down, sign):
    figures = blocks.pump_figures(*pump_curve(up=up, down=down))
    assert figures["up_gain"] == pytest.approx(up, rel=1e-6)
    assert figures["down_gain"] == pytest.approx(down, rel=1e-6)
    assert figures["mismatch_pct"] == pytest.approx(sign * 22.2, abs=0.1)


@pytest.mark.parametrize("offset", [12e-12, -12e-12])
def test_centred_curve_is_zero_at_the_lock_point(offset):
    curve = blocks.PumpCurve(3, *pump_curve(offset=offset))
    centred = blocks.centred_charge_curve(curve)
    assert centred(0.0) == pytest.approx(0.0, abs=1e-18)
    assert centred(10e-12) == pytest.approx(36e-6 * 10e-12, rel=0.01)
    assert centred(-10e-12) == pytest.approx(-36e-6 * 10e-12, rel=0.01)


def test_gain_is_the_slope_at_the_lock_point():
    # a detector whose charge rises twice as steeply within 40 ps of its lock point
    error = 1e-12 * np.array(blocks.PUMP_ERRORS_PS, dtype=float)
    shifted = error - 15e-12
    charge = 36e-6 * (shifted + np.clip(shifted, -40e-12, 40e-12))
    figures = blocks.pump_figures(error, charge)
    assert figures["offset"] == pytest.approx(15e-12, abs=0.5e-12)
    assert figures["gain"] == pytest.approx(72e-6, rel=0.02)
    assert figures["current"] == pytest.approx(36e-6, rel=0.02)


def test_lock_point_far_from_zero():
    figures = blocks.pump_figures(*pump_curve(offset=-84e-12))
    assert figures["offset"] == pytest.approx(-84e-12, abs=0.5e-12)
    assert figures["gain"] == pytest.approx(36e-6, rel=0.01)
    assert figures["charge_at_zero"] == pytest.approx(36e-6 * 84e-12, rel=0.01)


def test_slow_first_cycle_leaves_the_gain_alone():
    figures = blocks.pump_figures(*pump_curve(first=0.05))
    assert figures["gain"] == pytest.approx(36e-6, rel=0.01)
    assert figures["first_cycle_pct"] == pytest.approx(5, abs=0.1)


@pytest.mark.parametrize("dead, offset", [(20e-12, 0.0), (70e-12, -15e-12)])
def test_pump_dead_zone_shows(dead, offset):
    figures = blocks.pump_figures(*pump_curve(dead=dead, offset=offset))
    assert figures["dead_zone"] == pytest.approx(dead, abs=1e-12)
    assert figures["offset"] == pytest.approx(offset, abs=1e-12)
    assert figures["gain"] < 0.75 * figures["current"]


def test_slow_first_cycle_shows():
    curve = blocks.PumpCurve(3, *pump_curve(first=0.1))
    assert curve.figures["first_cycle_pct"] == pytest.approx(10, abs=0.1)


def test_swapped_pump_fails():
    error, charge = pump_curve()
    with pytest.raises(blocks.BlockError):
        blocks.pump_figures(error, -charge)


@pytest.mark.parametrize("error, charge", [
    (np.zeros(3), np.zeros(3)),
    (np.linspace(-1e-10, 1e-10, 8), np.r_[np.zeros(7), np.nan]),
    (np.linspace(-1e-10, 1e-10, 8), np.zeros(9)),
])
def test_garbled_pump_curve_fails(error, charge):
    with pytest.raises(blocks.BlockError):
        blocks.PumpCurve(3, error, charge)


def test_pump_schedule_steps_the_reference():
    feedback, reference, enable, measured = blocks.pump_schedule((200, -50))
    idle, recovery = blocks.PUMP_IDLE_CYCLES, blocks.PUMP_RECOVERY_CYCLES
    assert np.allclose(feedback - reference, [0] * idle + [200e-12] + [0] * recovery + [-50e-12])
    assert feedback[idle - 1] < enable < feedback[idle]
    assert np.allclose((feedback - reference)[measured], [200e-12, -50e-12])
    assert not np.any(measured[:idle])


# filter and V-to-I

def test_filter_fit_recovers_the_network():
    f = np.logspace(4, 9, 200)
    r1, c1, c2, residual = blocks.fit_filter(f, blocks.admittance(f, 9.9e3, 20.1e-12, 0.67e-12))
    assert (r1, c1, c2) == pytest.approx((9.9e3, 20.1e-12, 0.67e-12), rel=1e-3)
    assert residual < 1e-3
    doubled = blocks.fit_filter(f, blocks.admittance(f, 9.9e3, 20.1e-12, 1.34e-12))[2]
    assert doubled == pytest.approx(1.34e-12, rel=1e-3)


def test_filter_fit_refuses_a_resistive_node():
    f = np.logspace(4, 9, 50)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(f, np.full(f.shape, 1e-4 + 0j))


def test_pole_fit_recovers_the_pole():
    f = np.logspace(3, 8, 100)
    pole, residual = blocks.fit_pole(f, -0.41 / (1 + 1j * f / 70e6))
    assert pole == pytest.approx(70e6, rel=1e-3)
    assert residual < 0.01
    assert blocks.fit_pole(f, -0.41 / (1 + 1j * f / 35e6))[0] == pytest.approx(35e6, rel=1e-3)


def test_pole_fit_refuses_a_leading_response():
    f = np.logspace(3, 8, 100)
    with pytest.raises(blocks.BlockError):
        blocks.fit_pole(f, 1 + 1j * f / 70e6)


def test_complex_table_is_read(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency i(vctrl) i(vctrl) v(x.vpg) v(x.vpg)\n"
                    " 1e4 -1e-8 -1e-6 -0.41 1e-5\n 2e4 -2e-8 -2e-6 -0.41 2e-5\n")
    data = blocks.read_complex(path)
    assert data["i(vctrl)"][1] == pytest.approx(-2e-8 - 2e-6j)
    assert data["v(x.vpg)"][0] == pytest.approx(-0.41 + 1e-5j)
    path.write_text(" frequency i(vctrl) v(x.vpg)\n 1e4 -1e-8 -1e-6\n")
    with pytest.raises(Exception):
        blocks.read_complex(path)


# ring table, band choice and band law

def test_ring_band_lock_point_and_gain():
    band = ring_band(2.8e9, tuning=0.5)
    assert band.lock_vctrl(2.8e9) == pytest.approx(0.55, abs=1e-5)
    assert band.kvco_at(0.55) == pytest.approx(1.4e9, rel=1e-6)
    assert band.lock_vctrl(5e9) is None
    with pytest.raises(blocks.BlockError):
        blocks.RingBand(VCTRL, 2.8e9 * (1 - 0.5 * (VCTRL - 0.55)), VCTRL)


def test_sequencer_picks_the_nearer_band():
    table = ring_table()
    mid = {band: table[band].frequency_at(0.55) for band in table}
    assert blocks.sequencer_band(table, mid[4] * 1.02, 0.55) == 4
    assert blocks.sequencer_band(table, mid[4] * 1.07, 0.55) == 5
    assert blocks.sequencer_band(table, mid[0] * 0.8, 0.55) == 0
    assert blocks.sequencer_band(table, mid[7] * 1.2, 0.55) == 7


def test_band_law_corrects_relative_tuning():
    table = {band: ring_band(2.15e9 * 1.09 ** band, tuning=0.56 * (1 - 0.02 * (band - 3))) for band in range(8)}
    law = blocks.band_law(table, 0.55)
    assert law[3] == pytest.approx(1.0)
    assert law[7] == pytest.approx(1 / 0.92, rel=1e-6)
    assert law[0] == pytest.approx(1 / 1.06, rel=1e-6)


def synthetic_blocks(icp3=36e-6):
    table = ring_table()
    law = blocks.band_law(table, 0.55)
    return blocks.Blocks(corner="tt", vdd=1.2, vdd_ring=2.5, vmid=0.55, ring=table,
                         pump={band: flat_curve(band, abs(icp3) * law[band]) for band in (0, 3, 7)},
                         icp={band: icp3 * law[band] for band in range(8)}, r1=10e3, c1=20e-12, c2=0.65e-12,
                         vtoi_pole_hz=70e6, vtoi_gain=-0.41, fits={"band_law": law})


def test_loop_for_takes_the_lock_point():
    measured = synthetic_blocks()
    band = blocks.sequencer_band(measured.ring, 2.8e9, 0.55)
    vctrl, kvco = measured.lock_point(band, 28)
    assert measured.ring[band].frequency_at(vctrl) == pytest.approx(2.8e9, rel=1e-6)
    parameters = measured.loop_for(band, 28)
    assert parameters.kvco == kvco and parameters.n == 28 and parameters.icp == measured.icp[band]
    # an unreachable band is taken at the nearer end of the control range
    assert measured.loop_for(0, 32).kvco == pytest.approx(measured.ring[0].kvco_at(0.80))


def test_every_ratio_has_a_lock_point():
    reachable, chosen = synthetic_blocks().lock_points()
    assert {n for _, n in reachable} == set(blocks.RATIOS)
    assert all((band, n) in reachable for n, band in chosen.items())


# worst case and model comparison

@pytest.mark.parametrize("order", [1, -1])
def test_worst_rows_in_both_orders(order):
    rows = [{"band": 1, "n": 24, "bw": 3e6, "pm": 70.0}, {"band": 5, "n": 32, "bw": 6e6, "pm": 58.0}][::order]
    low, high, margin = pll.worst(rows)
    assert (low["band"], high["band"], margin["band"]) == (1, 5, 5)


def test_no_lock_point_fails():
    with pytest.raises(blocks.BlockError):
        pll.worst([])


def loop_values(response, small, kicks=9, correction=0.01):
    """Loop bench values around a settling response and the small step's response after it, with ten transistor
    cycles whose integrating node moves by `correction` volts over the kicks."""
    return {"band": 5, "settle_error": np.asarray(response), "small_error": np.asarray(small),
            "phase_error_max_ps": 3.0, "macro_error": np.full(kicks + 1, 0.5e-9), "macro_kicks": kicks,
            "macro_integrating": np.linspace(0.55, 0.55 + correction, kicks + 1)}


def step_responses(parameters, charge=None):
    return loop.phase_step(parameters, 0.5e-9, 300, charge), loop.phase_step(parameters, 20e-12, 40, charge)


def test_model_agreement_of_a_scaled_loop():
    parameters = synthetic_blocks().loop_for(4, 28)
    faster = loop.LoopParameters(parameters.icp * 1.15, parameters.r1, parameters.c1, parameters.c2,
                                 parameters.kvco, parameters.n, parameters.f_ref, parameters.vtoi_pole_hz)
    same = loop_bench.model_agreement(loop_values(*step_responses(parameters)), parameters)
    assert same["model_error_pct"] < 0.1
    scaled = loop_bench.model_agreement(loop_values(*step_responses(faster)), parameters)
    assert scaled["model_gain_scale"] == pytest.approx(1.15, rel=1e-3)
    assert scaled["model_small_gain_scale"] == pytest.approx(1.15, rel=1e-3)
    assert scaled["model_error_pct"] == pytest.approx(15, abs=0.5)
    assert math.isfinite(scaled["model_response_error_pct"])


@pytest.mark.parametrize("near", [0.5, 2.0])
def test_model_agreement_sees_the_slope_near_lock(near):
    # a detector whose charge slope within 30 ps of lock is `near` times the rest
    parameters = synthetic_blocks().loop_for(4, 28)
    icp = parameters.icp
    measured = step_responses(parameters, lambda error: icp * error * (near if abs(error) <= 30e-12 else 1.0))
    figures = loop_bench.model_agreement(loop_values(*measured), parameters)
    assert figures["model_small_gain_scale"] == pytest.approx(near, rel=0.02)
    assert figures["model_error_pct"] == pytest.approx(100 * abs(near - 1), rel=0.05)
    assert figures["model_gain_error_pct"] < 100 * abs(near - 1) / 3


def test_model_agreement_takes_out_the_settled_offset():
    parameters = synthetic_blocks().loop_for(4, 28)
    response, small = step_responses(parameters)
    plain = loop_bench.model_agreement(loop_values(response, small), parameters)
    shifted = loop_bench.model_agreement(loop_values(response + 30e-12, small + 30e-12), parameters)
    assert shifted["model_error_pct"] == pytest.approx(plain["model_error_pct"], abs=0.01)


def test_model_agreement_needs_the_small_step():
    parameters = synthetic_blocks().loop_for(4, 28)
    response, small = step_responses(parameters)
    with pytest.raises(Exception):
        loop_bench.model_agreement(loop_values(response, small[:5]), parameters)


def test_model_correction_against_the_transistor_cycles():
    parameters = synthetic_blocks().loop_for(4, 28)
    response, small = step_responses(parameters)
    model_volts = 1e-3 * loop_bench.model_agreement(loop_values(response, small), parameters)["model_correction_mv"]
    assert model_volts > 0
    matched = loop_bench.model_agreement(loop_values(response, small, correction=model_volts), parameters)
    assert matched["model_correction_error_pct"] < 0.1
    doubled = loop_bench.model_agreement(loop_values(response, small, correction=2 * model_volts), parameters)
    assert doubled["model_correction_error_pct"] == pytest.approx(50, abs=0.1)


def flat_curve(band, gain):
    error = 1e-12 * np.array(blocks.PUMP_ERRORS_PS, dtype=float)
    return blocks.PumpCurve(band, error, gain * error, 0.55)


def test_pump_gains_between_measured_bands():
    law = {band: 0.95 + 0.02 * band for band in range(8)}
    law = {band: value / law[3] for band, value in law.items()}
    flat = blocks.pump_gains({band: flat_curve(band, 36e-6) for band in (0, 3, 7)}, law)
    assert all(gain == pytest.approx(36e-6, rel=0.01) for gain in flat.values())
    lawful = blocks.pump_gains({band: flat_curve(band, 36e-6 * law[band]) for band in (0, 3, 7)}, law)
    assert all(lawful[band] == pytest.approx(36e-6 * law[band], rel=1e-6) for band in range(8))
    with pytest.raises(blocks.BlockError):
        blocks.pump_gains({0: flat_curve(0, 36e-6)}, law)


def test_blocks_survive_a_round_trip(tmp_path):
    measured = synthetic_blocks()
    measured.pump = {band: flat_curve(band, 36e-6) for band in (0, 3, 7)}
    measured.fits.update(filter_residual=0.001, vtoi_residual=0.2)
    blocks.save_blocks(measured, tmp_path / "blocks.json")
    again = blocks.load_blocks(tmp_path / "blocks.json")
    before, after = measured.loop_for(4, 28), again.loop_for(4, 28)
    assert (after.kvco, after.r1, after.c2, after.vtoi_pole_hz) == (before.kvco, before.r1, before.c2, 70e6)
    assert again.icp[3] == pytest.approx(36e-6)


def run_loop_mode(monkeypatch, tmp_path, capsys, parameters, gain, responses):
    """The loop bench's printout, with the lock band's pump a straight line of slope gain."""
    values = loop_values(*responses) | {"kvco_ghz_v": parameters.kvco / 1e9}
    small = {"r1": parameters.r1, "c1": parameters.c1, "c2": parameters.c2, "vtoi_pole_hz": parameters.vtoi_pole_hz}
    error = 1e-12 * np.array(blocks.PUMP_ERRORS_PS, dtype=float)
    pump = blocks.PumpCurve(5, error, abs(gain) * error, 0.55)
    pump.figures["gain"] = gain
    monkeypatch.setattr(pll, "loop_jobs", lambda folder: (values, pump, small))
    pll.loop_mode(tmp_path)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_loop_mode_adds_the_model_comparison(monkeypatch, tmp_path, capsys):
    parameters = synthetic_blocks().loop_for(5, 32)
    printed = run_loop_mode(monkeypatch, tmp_path, capsys, parameters, parameters.icp, step_responses(parameters))
    assert float(printed["model_error_pct"]) < 0.1
    assert float(printed["model_icp_ua"]) == pytest.approx(1e6 * parameters.icp)
    assert float(printed["phase_error_max_ps"]) == 3.0


def test_loop_mode_without_pump_gain_keeps_the_transistor_figures(monkeypatch, tmp_path, capsys):
    parameters = synthetic_blocks().loop_for(5, 32)
    printed = run_loop_mode(monkeypatch, tmp_path, capsys, parameters, -1e-6, step_responses(parameters))
    assert "model_error_pct" not in printed
    assert float(printed["phase_error_max_ps"]) == 3.0


def test_charge_curve_scales_to_the_band_and_runs_straight_beyond_its_ends():
    measured = synthetic_blocks()
    error = 1e-12 * np.array(blocks.PUMP_ERRORS_PS, dtype=float)
    # steeper near zero, as the detector is: 1.3 x at zero falling to 1.0 x at 300 ps
    charge = 36e-6 * error * (1.3 - 0.3 * np.abs(error) / 300e-12)
    measured.pump = {3: blocks.PumpCurve(3, error, charge, 0.55)}
    curve = measured.charge_curve(7)
    scale = measured.icp[7] / measured.pump[3].gain
    assert curve(100e-12) == pytest.approx(scale * 36e-6 * 100e-12 * 1.2, rel=1e-3)
    assert curve(-100e-12) == pytest.approx(-curve(100e-12), rel=1e-3)
    edge = curve(300e-12) - curve(float(error[np.argsort(error)][-2]))
    assert curve(400e-12) - curve(300e-12) == pytest.approx(
        edge * 100e-12 / (300e-12 - float(np.sort(error)[-2])), rel=1e-3)
    assert curve(0.0) == pytest.approx(0.0, abs=1e-18)
    measured.pump = {}
    with pytest.raises(blocks.BlockError):
        measured.charge_curve(3)


# jobs

def test_jobs_pass_results_in_order_and_start_the_most_urgent_first():
    jobs = blocks.Jobs(workers=1)
    jobs.add("late", lambda: "l")
    jobs.add("first", lambda: 2, urgency=blocks.URGENT)
    jobs.add("second", lambda: 3, urgency=blocks.URGENT)
    jobs.add("sum", lambda a, b, c: (a, b, c), needs=("second", "first", "late"), urgency=blocks.URGENT)
    jobs.run()
    assert jobs.result("sum") == (3, 2, "l")
    assert jobs.order == ["first", "second", "late", "sum"]
    assert set(jobs.seconds) == {"late", "first", "second", "sum"}


def test_failed_job_fails_its_dependents_only():
    def broken():
        raise blocks.BlockError("no ring")

    jobs = blocks.Jobs(workers=2)
    jobs.add("ring", broken)
    jobs.add("lock", lambda ring: ring, needs=["ring"])
    jobs.add("estimate", lambda lock: lock, needs=["lock"])
    jobs.add("drift", lambda: 4.0)
    jobs.run()
    assert jobs.result("drift") == 4.0
    for name in ("ring", "lock", "estimate"):
        with pytest.raises(blocks.BlockError, match="no ring"):
            jobs.result(name)
    assert "lock" not in jobs.order and "estimate" not in jobs.order


def test_jobs_never_run_more_than_the_workers():
    import threading

    lock = threading.Lock()
    running, most = [0], [0]

    def job():
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        threading.Event().wait(0.02)
        with lock:
            running[0] -= 1

    jobs = blocks.Jobs(workers=3)
    for k in range(12):
        jobs.add(f"run{k}", job)
    jobs.run()
    assert len(jobs.done) == 12 and 1 <= most[0] <= 3


def test_jobs_refuse_unknown_needs_and_twice_added_names():
    jobs = blocks.Jobs()
    jobs.add("a", lambda: 1)
    with pytest.raises(ValueError):
        jobs.add("a", lambda: 2)
    jobs.add("b", lambda x: x, needs=["missing"])
    with pytest.raises(ValueError, match="missing"):
        jobs.run()
    with pytest.raises(ValueError):
        blocks.Jobs(workers=0)


def test_block_jobs_take_vmid_first_and_gather_the_blocks(monkeypatch, tmp_path):
    ring_module = blocks.ring
    monkeypatch.setattr(ring_module, "bias_lines", lambda: "")
    monkeypatch.setattr(ring_module, "point", lambda folder, band, vctrl, guess, bias, temp=None:
                        (2.0e9 * (1 + 0.1 * band) * (1 + 0.3 * (vctrl - 0.3)), 0.5, 1.0 + vctrl))
    error = 1e-12 * np.array(blocks.PUMP_ERRORS_PS, dtype=float)
    monkeypatch.setattr(blocks, "measure_pump", lambda folder, band, vdd: blocks.PumpCurve(band, error, 36e-6 * error,
                                                                                          0.55))
    monkeypatch.setattr(blocks, "measure_small_signal", lambda folder: {
        "r1": 20e3, "c1": 40e-12, "c2": 2e-12, "filter_residual": 0.001, "vtoi_pole_hz": 70e6, "vtoi_residual": 0.1,
        "vtoi_gain": 1.0})
    jobs = blocks.Jobs(workers=1)
    blocks.add_block_jobs(jobs, tmp_path, "tt", 1.2, 2.5)
    blocks.add_drift_jobs(jobs, tmp_path)
    jobs.run()
    assert jobs.order[0] == "pump_b3" and jobs.order.index("ring") < jobs.order.index("drift_b0_v300_t-40")
    measured = jobs.result("blocks")
    assert measured.vmid == 0.55 and sorted(measured.pump) == [0, 3, 7] and measured.r1 == 20e3
    assert measured.ring[7].frequency[0] == pytest.approx(2.0e9 * 1.7)
    assert np.array(jobs.result("drift")["drift"]) == pytest.approx(np.zeros((8, 3)))


def test_band_fit_gives_every_band_of_a_quadratic():
    law = lambda band: 0.99 + 0.002 * band + 0.0004 * band ** 2  # noqa: E731
    fitted, residual = blocks.band_fit({band: law(band) for band in blocks.DRIFT_BANDS})
    assert fitted == pytest.approx([law(band) for band in blocks.BANDS], abs=1e-12)
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_band_fit_reports_its_residual():
    values = {0: 1.0, 2: 1.0, 5: 1.0, 7: 1.0}
    values[5] = 1.01
    _, residual = blocks.band_fit(values)
    assert 0.001 < residual < 0.01


def test_band_fit_refuses_too_few_or_garbled_values():
    with pytest.raises(blocks.BlockError):
        blocks.band_fit({0: 1.0, 7: 1.0})
    with pytest.raises(blocks.BlockError):
        blocks.band_fit({0: 1.0, 2: float("nan"), 5: 1.0, 7: 1.0})


def test_drift_from_four_bands_known_answer():
    bands = {band: blocks.RingBand(blocks.ring.VCTRL, [2e9 * (1 + 0.1 * band) * (1 + 0.2 * k) for k in range(5)],
                                   [1.0] * 5)
             for band in blocks.BANDS}
    cold = {0: 1.02, 2: 1.03, 5: 1.045, 7: 1.055}
    hot = {band: 2 - value for band, value in cold.items()}
    found = {}
    for band in blocks.DRIFT_BANDS:
        for k in blocks.DRIFT_POINTS:
            at = bands[band].frequency[k]
            found[band, k, -40], found[band, k, 125] = cold[band] * at, hot[band] * at
    result = blocks.drift_result(bands, found)
    assert result["cold"][0][0] == pytest.approx(1.02, abs=2e-3)
    assert result["cold"][7][2] == pytest.approx(1.055, abs=2e-3)
    assert result["hot"][3][1] < result["hot"][2][1]
    assert result["drift"][7][0] == pytest.approx(100 * (1.055 - 0.945), abs=0.5)
    assert len(result["drift"]) == 8 and result["fit_residual"] < 2e-3


def test_vmid_is_read_at_the_pump_enable(tmp_path, monkeypatch):
    _, _, enable, _ = blocks.pump_schedule()

    def run(deck, folder, name, outputs=()):
        assert f"wrdata {name}.dat" in deck
        t = np.linspace(0, enable + 2 * blocks.EDGE, 400)
        table = np.column_stack([t, 0 * t, 0 * t, 0 * t, 0.5 + 0.1 * t / t[-1]])
        np.savetxt(Path(folder) / outputs[0], table, header="time v(ref) v(fb) i(vhold) v(vmid)", comments="")
        return ""

    monkeypatch.setattr(blocks, "pump_deck", lambda band, stop=None, output=None: f"wrdata {output}")
    monkeypatch.setattr(blocks.spice, "run", run)
    expected = 0.5 + 0.1 * enable / (enable + 2 * blocks.EDGE)
    assert blocks.measure_vmid(tmp_path, 3, 1.2) == pytest.approx(expected, rel=1e-4)


def test_vmid_of_a_run_that_stops_early_fails(tmp_path, monkeypatch):
    _, _, enable, _ = blocks.pump_schedule()

    def run(deck, folder, name, outputs=()):
        t = np.linspace(0, 0.5 * enable, 100)
        np.savetxt(Path(folder) / outputs[0], np.column_stack([t, t, t, t, t]),
                   header="time v(ref) v(fb) i(vhold) v(vmid)", comments="")
        return ""

    monkeypatch.setattr(blocks, "pump_deck", lambda band, stop=None, output=None: "")
    monkeypatch.setattr(blocks.spice, "run", run)
    with pytest.raises(blocks.BlockError):
        blocks.measure_vmid(tmp_path, 3, 1.2)


def test_model_takes_the_ring_bench_chain_of_points(tmp_path, monkeypatch):
    guesses = {}

    def point(folder, band, vctrl, f_guess, bias, temp=None):
        guesses[blocks.ring.point_name(band, vctrl, temp)] = f_guess
        return (1e9 * (1 + 0.1 * band) * (1 + vctrl), 0.5, 1.0)

    monkeypatch.setattr(blocks.ring, "point", point)
    monkeypatch.setattr(blocks.ring, "bias_lines", lambda: "")
    jobs = blocks.Jobs(2)
    blocks.add_ring_jobs(jobs, tmp_path)
    found = jobs.run().result("ring")
    assert sorted(found) == list(blocks.BANDS)
    assert guesses["ring_b0_v300"] == blocks.ring.FIRST_GUESS
    margin = blocks.ring.GUESS_MARGIN
    assert guesses["ring_b3_v300"] == pytest.approx(margin * 1.2e9 * 1.3)
    assert guesses["ring_b3_v425"] == pytest.approx(margin * 1.3e9 * 1.3)
    lowest = (1.5e9, 0.5, 1.0)
    assert blocks.drift_point(tmp_path, 2, 2, -40, "", lowest) == pytest.approx(1.2e9 * 1.55)
    assert guesses["ring_b2_v550_t-40"] == pytest.approx(margin ** 2 * 1.5e9)
