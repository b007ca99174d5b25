import math

import numpy as np
import pytest

from model import noise
from model.loop import LoopParameters

OFFSETS = np.logspace(3, 8, 51)
LOOP = LoopParameters(icp=36e-6, r1=10e3, c1=20e-12, c2=0.65e-12, kvco=1.7e9, n=32)


# Hajimiri and Lee

def test_sinusoidal_isf_and_white_source():
    q_max, psd, offset = 50e-15, 1e-22, 1e6
    expected = psd / (4 * q_max ** 2 * (2 * math.pi * offset) ** 2)
    assert 10 ** (noise.hajimiri_lee_dbc(1 / math.sqrt(2), psd, q_max, offset) / 10) == pytest.approx(expected)

    grid = np.arange(64) / 64
    isf = np.cos(2 * math.pi * grid) / q_max
    phase = noise.node_phase_psd([offset], isf, np.full((64, 1), psd), np.full(64, psd))
    assert phase[0] / 2 == pytest.approx(expected, rel=1e-9)


def test_isf_mean_up_converts_flicker():
    q_max, white, corner = 50e-15, 1e-22, 1e6
    grid = np.arange(64) / 64
    isf = (0.5 + np.cos(2 * math.pi * grid)) / q_max
    low = white * (1 + corner / OFFSETS)
    phase = noise.node_phase_psd(OFFSETS, isf, np.tile(low, (64, 1)), np.full(64, white))
    expected = (0.25 * low + 0.5 * white) / q_max ** 2 / (2 * math.pi * OFFSETS) ** 2
    assert phase == pytest.approx(expected, rel=1e-9)


def test_source_that_follows_the_waveform():
    grid = np.arange(64) / 64
    isf = np.where(grid < 0.5, 1.0, -1.0)
    white = np.where(grid < 0.5, 4.0, 0.0)
    phase = noise.node_phase_psd([1.0], isf, white[:, None], white)
    # the source is on only where the ISF is +1: mean(g sqrt(S))^2 = 1, so all of it comes through the mean
    assert phase[0] * (2 * math.pi) ** 2 == pytest.approx(2.0)


def test_ring_of_copies_and_held_points():
    held = np.array([1.0, 2.0, 3.0, 4.0])
    grid = noise.held_to_grid(held, 8)
    assert grid[::2] == pytest.approx(held)
    assert grid[1] == pytest.approx(1.5) and grid[7] == pytest.approx(2.5)
    isf = np.ones(8)
    one = noise.ring_phase_psd([1.0], isf, np.ones((4, 1)), np.ones(4), copies=1)
    assert noise.ring_phase_psd([1.0], isf, np.ones((4, 1)), np.ones(4), copies=6) == pytest.approx(6 * one)


# Integration

def test_flat_phase_noise_gives_known_jitter():
    # -100 dBc/Hz flat at a 3.2 GHz ring: 0.1 rad rms of ring phase, the same 4.97 ps at the 1.6 GHz outputs
    psd = np.full(OFFSETS.shape, 2e-10)
    sigma = math.sqrt(2e-10 * (50e6 - 10e3))
    expected = sigma / (2 * math.pi * 3.2e9)
    assert noise.rms_jitter_s(OFFSETS, psd, 3.2e9) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(4.973e-12, rel=1e-3)
    assert noise.rms_jitter_s(OFFSETS, psd, 3.2e9, divide=1) == pytest.approx(expected, rel=1e-6)


def test_integral_of_one_over_f_squared():
    psd = 1e-2 / OFFSETS ** 2
    assert noise.integrate(OFFSETS, psd) == pytest.approx(1e-2 * (1 / 10e3 - 1 / 50e6), rel=1e-4)


def test_output_timing_adds_in_time():
    result = noise.estimate(LOOP, 3.2e9, OFFSETS, {"edge": ("output_timing", np.full(OFFSETS.shape, 1e-32))})
    assert result["jitter_s"] == pytest.approx(math.sqrt(1e-32 * (50e6 - 10e3)), rel=1e-6)
    assert result["share_pct"]["edge"] == pytest.approx(100)


def test_estimate_halves_ring_phase_and_splits_shares():
    ring = np.full(OFFSETS.shape, 2e-10)
    edge = np.full(OFFSETS.shape, 1e-32)
    result = noise.estimate(LOOP, 3.2e9, OFFSETS, {"ring": ("ring", ring), "edge": ("output_timing", edge)})
    assert result["psd"]["ring"][-1] == pytest.approx(ring[-1] / 4, rel=0.1)
    shares = result["share_pct"]
    assert shares["ring"] + shares["edge"] == pytest.approx(100)
    ratio = (result["jitter_by_source_s"]["ring"] / result["jitter_by_source_s"]["edge"]) ** 2
    assert shares["ring"] / shares["edge"] == pytest.approx(ratio)


# Loop shaping

def test_ring_noise_is_high_passed_and_pump_noise_low_passed():
    ring = noise.ring_to_output(LOOP, OFFSETS, np.ones(OFFSETS.shape))
    assert ring[0] < 1e-3 and ring[-1] == pytest.approx(1, rel=0.05)
    pump = noise.pump_to_ring(LOOP, OFFSETS, np.ones(OFFSETS.shape))
    assert pump[0] == pytest.approx(LOOP.n ** 2 * (2 * math.pi / LOOP.icp) ** 2, rel=0.02)
    assert pump[-1] < 1e-2 * pump[0]


def test_timing_on_the_reference_is_time_at_the_ring():
    ring = noise.timing_to_ring(LOOP, OFFSETS[:1], np.ones(1))
    assert ring[0] == pytest.approx((2 * math.pi * LOOP.n * LOOP.f_ref) ** 2, rel=0.02)


def test_gated_pump_noise():
    flat = np.full(5, 1e-22)
    assert noise.gated_psd(flat, 0.02) == pytest.approx(0.02 * flat)
    rising = np.array([1e-20, 1e-21, 1e-22])
    assert noise.gated_psd(rising, 0.02)[0] == pytest.approx(4e-4 * 1e-20 + 0.02 * 0.98 * 1e-22)


def test_edge_timing():
    psd = np.full(OFFSETS.shape, 1e-16)
    assert noise.edge_timing_psd(OFFSETS, psd, 1e10, stages=2) == pytest.approx(2e-36)


# ISF extraction

def synthetic_record(shifts_s, phases, period=312.5e-12, spacing=6, drift=0.0):
    """Rising crossings of a ring that each kick moves by shifts_s, with a ringing after each kick."""
    kicks = 10 * period + (np.arange(len(phases)) * spacing + np.asarray(phases)) * period
    count = int(kicks[-1] / period) + 2 * spacing
    nominal = np.arange(count) * period + drift * np.arange(count) ** 2
    crossings = nominal.copy()
    for kick, shift in zip(kicks, shifts_s):
        after = nominal > kick
        crossings[after] += shift
        ringing = after & (nominal < kick + period)
        crossings[ringing] += 3 * shift
    return crossings, kicks, period


def test_isf_from_a_synthetic_record():
    phases = np.array([0.1, 0.35, 0.6, 0.85, 0.2])
    shifts = np.array([-0.5e-12, 0.2e-12, 0.4e-12, -0.1e-12, 0.3e-12])
    crossings, kicks, period = synthetic_record(shifts, phases, drift=2e-17)
    found_phases, found_shifts, _ = noise.phase_shifts(crossings, kicks, 1.5 * period)
    # each kick's phase is counted from the crossings as the earlier kicks left them
    earlier = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    assert found_phases == pytest.approx(phases - earlier / period, abs=1e-4)
    # a later crossing is a phase delay, so a positive time shift is a negative phase shift
    assert found_shifts == pytest.approx(-2 * math.pi * shifts / period, rel=2e-3)


def test_periodic_grid_wraps():
    grid, values = noise.periodic_grid([0.9, 0.1, 0.5], [1.0, 3.0, 5.0], points=10)
    assert values[0] == pytest.approx(2.0)
    assert values[5] == pytest.approx(5.0)


# Garbled input

def test_garbled_input_fails():
    crossings, kicks, period = synthetic_record([0.1e-12, 0.2e-12], [0.2, 0.4])
    broken = crossings.copy()
    broken[5] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts(broken, kicks, 1.5 * period)
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts(crossings, kicks, 10 * period)
    with pytest.raises(noise.NoiseError):
        noise.phase_shifts(crossings[::-1], kicks, 1.5 * period)
    with pytest.raises(noise.NoiseError):
        noise.periodic_grid([0.1, 0.1, 0.5], [1, 2, 3])
    with pytest.raises(noise.NoiseError):
        noise.node_phase_psd(OFFSETS, np.ones(8), -np.ones((8, OFFSETS.size)), np.ones(8))
    with pytest.raises(noise.NoiseError):
        noise.node_phase_psd(OFFSETS, np.ones(8), np.ones((4, OFFSETS.size)), np.ones(8))
    with pytest.raises(noise.NoiseError):
        noise.integrate(OFFSETS[OFFSETS < 1e7], np.ones(np.count_nonzero(OFFSETS < 1e7)))
    with pytest.raises(noise.NoiseError):
        noise.integrate(OFFSETS, np.full(OFFSETS.shape, np.nan))
    with pytest.raises(noise.NoiseError):
        noise.estimate(LOOP, 3.2e9, OFFSETS, {"x": ("unknown", np.ones(OFFSETS.shape))})
    with pytest.raises(noise.NoiseError):
        noise.estimate(LOOP, 3.2e9, OFFSETS, {})
    with pytest.raises(noise.NoiseError):
        noise.gated_psd(np.ones(3), 0.0)
    with pytest.raises(noise.NoiseError):
        noise.edge_timing_psd(OFFSETS, np.ones(OFFSETS.shape), -1e10)


# Bench measurements

def noise_bench():
    import importlib.util

    from sim import spice
    spec = importlib.util.spec_from_file_location("noise_bench", spice.ROOT / "bench" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_edge_slope_of_a_sine():
    bench = noise_bench()
    t = np.linspace(0, 2e-9, 20001)
    v = 0.3 * np.sin(2 * math.pi * 3.2e9 * t)
    assert bench.slope(t, v, 0.0) == pytest.approx(0.3 * 2 * math.pi * 3.2e9, rel=1e-4)
    with pytest.raises(Exception):
        bench.slope(t, v, 0.5)


def test_window_frequency_and_kick_phases():
    bench = noise_bench()
    crossings = np.arange(40) * 312.5e-12
    assert bench.window_frequency(crossings, 1e-9, 10e-9) == pytest.approx(3.2e9)
    with pytest.raises(Exception):
        bench.window_frequency(crossings, 1e-9, 2e-9)
    kicks, stop = bench.kick_schedule(312.5e-12)
    assert len(kicks) == sum(bench.KICKS.values()) and stop > kicks[-1][1]
    halves = [bench.kick_schedule(312.5e-12, ["xring.p1"], part, 2)[0] for part in (0, 1)]
    assert [len(half) for half in halves] == [10, 10] and halves[0][0][1] == bench.START
    phases = sorted((start - bench.START) % (bench.KICK_SPACING * 312.5e-12) for half in halves for _, start in half)
    assert np.allclose(np.diff(phases), 312.5e-12 / 20)
    spacing = np.diff([start for _, start in kicks])
    assert np.all(spacing > (bench.KICK_SPACING - 1) * 312.5e-12)


def test_ring_parts_add_up():
    grid = np.arange(16) / 16
    isf = 0.3 + np.cos(2 * math.pi * grid)
    low = np.tile(1 + 1e4 / OFFSETS, (4, 1))
    white = np.array([1.0, 2.0, 3.0, 2.0])
    whole = noise.ring_phase_psd(OFFSETS, isf, low, white, copies=3)
    parts = [noise.ring_phase_psd(OFFSETS, isf, low, white, copies=3, part=part) for part in ("low", "white")]
    assert parts[0] + parts[1] == pytest.approx(whole)
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_psd(OFFSETS, isf, low, white, copies=3, part="flicker")


class StandInBlocks:
    """Two bands, the upper one holding 3.2 GHz at 0.6 V."""

    vmid = 0.55

    def __init__(self, bench):
        blocks = bench.blocks_module()
        vctrl = np.array([0.3, 0.55, 0.8])
        self.ring = {band: blocks.RingBand(vctrl, 2.6e9 + 0.5e9 * band + 1.2e9 * (vctrl - 0.3), np.ones(3))
                     for band in range(8)}
        self.asked = []

    def lock_point(self, band, n):
        vctrl = self.ring[band].lock_vctrl(n * 100e6)
        return None if vctrl is None else (vctrl, float(self.ring[band].kvco_at(vctrl)))

    def loop_for(self, band, n):
        self.asked.append((band, n))
        return LOOP


def test_jitter_takes_the_sequencer_band_and_the_callers_loop(monkeypatch):
    bench = noise_bench()
    seen = {}
    monkeypatch.setattr(bench, "figures", lambda folder, lock, parameters, pulse: seen.update(lock=lock, p=parameters)
                        or {"jitter_ps": 1.0})
    blocks = StandInBlocks(bench)
    asked = []
    result = bench.jitter("unused", blocks, loop_for=lambda band, n: asked.append((band, n)) or LOOP)
    assert result == {"jitter_ps": 1.0}
    assert seen["lock"]["band"] == 1 and asked == [(1, 32)] and not blocks.asked
    assert seen["lock"]["vctrl"] == pytest.approx(0.3 + 0.1e9 / 1.2e9)
    assert seen["lock"]["f_ring"] == pytest.approx(3.2e9)


def test_front_end_keeps_the_level_shifter_and_divider():
    from sim import spice

    bench = noise_bench()
    text = bench.front_end((spice.ROOT / "netlist" / "blq_quad.spice").read_text())
    lines = text.splitlines()
    instances = {line.split()[0].lower() for line in lines[1:-1]}
    assert lines[0].split()[:2] == [".subckt", "blq_quad_front"] and lines[-1].startswith(".ends")
    assert {"xshift", "xvbck", "xdiv", "xcw_ip", "xcw_ckp"} <= instances
    assert not any(name.startswith(("xconv", "xbuf", "xtap", "xvcm", "xcw_clk", "xcw_conv")) for name in instances)


def test_front_end_without_a_divider_fails():
    bench = noise_bench()
    with pytest.raises(Exception, match="divider"):
        bench.front_end(".subckt blq_quad INP INN IB_EF IB_DIV PD VDD12 VDD25 VSS\n"
                        "xshift INP INN CKP CKN CKPL CKNL VBCK VBP IB_EF VDD25 VSS blq_lshift\n.ends blq_quad\n")


def test_source_jobs_all_exist_and_end_in_the_sources(tmp_path, monkeypatch):
    bench = noise_bench()
    blocks = bench.blocks_module()
    monkeypatch.setattr(bench.ring, "bias_lines", lambda: "")
    jobs = blocks.Jobs()
    jobs.add("ring", lambda: None)
    jobs.add("pump_b3", lambda: None)
    jobs.add("blocks", lambda: None)
    bench.add_jobs(jobs, tmp_path)
    needed = {need for _, needs, _, _ in jobs.pending.values() for need in needs}
    assert needed <= set(jobs.pending) and "jitter" in jobs.pending
    assert all(jobs.pending[f"noise_{bench.kick_run_name(node, part)}"][2] == blocks.URGENT
               for node in bench.KICKS for part in range(bench.KICK_RUNS[node]))
    assert "noise_kicks_p1_1" in jobs.pending["noise_isf"][1] and "noise_kicks_tail" in jobs.pending["noise_isf"][1]
    assert set(jobs.pending["jitter"][1]) == {"noise_lock", "noise_sources", "blocks"}
