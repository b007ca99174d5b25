"""Phase noise and integrated jitter estimate from simulated sensitivities and device noise."""

import importlib.util
import math
from pathlib import Path

import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)


class NoiseError(ValueError):
    pass


def _finite(name, values, ndim=1, size=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != ndim or array.size < size:
        raise NoiseError(f"{name}: expected a {ndim}-d array of at least {size} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds NaN or infinity")
    return array


# ISF from kicks

def _line_at(times, index, at_index):
    if times.size < 2:
        raise NoiseError("fewer than two crossings in a window around a kick")
    slope, offset = np.polyfit(index, times, 1)
    return offset + slope * at_index, slope


def phase_shifts(crossings, kicks, settle, guard=0.0):
    """Phase shift (rad) that each kick leaves, and the kick's phase (cycles after the previous crossing).

    crossings are the rising zero crossings of the kicked oscillator, kicks the pulse start times, in order. A line
    is fitted to the crossings between the previous kick's settling and this kick, and another to those after this
    kick's settling and before the next, and the shift is their difference at the kick. A later crossing is a
    phase delay, so it gives a negative shift.
    """
    crossings = _finite("crossings", crossings, size=3)
    kicks = _finite("kicks", kicks, size=1)
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("crossings and kicks must increase")
    if settle <= 0:
        raise NoiseError("settle must be positive")
    index = np.arange(crossings.size, dtype=float)
    bounds = np.concatenate([[crossings[0] - 1.0], kicks, [crossings[-1] + 1.0]])

    shifts, phases, periods = [], [], []
    for k, kick in enumerate(kicks):
        start = bounds[k] + (settle if k > 0 else 0.0)
        before = (crossings > start) & (crossings < kick - guard)
        after = (crossings > kick + settle) & (crossings < bounds[k + 2] - guard)
        if before.sum() < 2 or after.sum() < 2:
            raise NoiseError(f"kick {k} at {kick:.4e} s has {before.sum()} crossings before and {after.sum()} after")
        slope, offset = np.polyfit(index[before], crossings[before], 1)
        at = (kick - offset) / slope
        expected, _ = _line_at(crossings[before], index[before], at)
        shifted, _ = _line_at(crossings[after], index[after], at)
        periods.append(slope)
        shifts.append(-2 * math.pi * (shifted - expected) / slope)
        phases.append(at - math.floor(at))
    return np.array(phases), np.array(shifts), np.array(periods)


def periodic_grid(phases, values, points=256):
    """Values at given phases (cycles, any order) resampled on an even grid of one cycle, with wrap-around."""
    phases = _finite("phases", phases, size=3) % 1.0
    values = _finite("values", values, size=3)
    if phases.shape != values.shape:
        raise NoiseError("phases and values differ in length")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two samples share one phase")
    grid = np.arange(points) / points
    return grid, np.interp(grid, np.concatenate([phases - 1, phases, phases + 1]), np.tile(values, 3))


# Ring: Hajimiri and Lee

def hajimiri_lee_dbc(gamma_rms, psd, q_max, offset):
    """Single-sideband phase noise L(f) in dBc/Hz of one white current source (A^2/Hz) into a node of charge q_max."""
    offset = np.asarray(offset, dtype=float)
    if q_max <= 0 or psd < 0 or np.any(offset <= 0):
        raise NoiseError("q_max and offsets must be positive and the PSD non-negative")
    return 10 * np.log10(gamma_rms ** 2 * psd / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))


def node_parts(offset, isf, psd_low, psd_white):
    """Up-converted and folded parts of one node's phase PSD (rad^2/Hz, one-sided) through its ISF.

    isf is the phase per injected charge (rad/C) on an even grid of one cycle. psd_low[j, m] is the node's noise
    current PSD (A^2/Hz) at grid phase j and offset m, which the ISF's mean up-converts, and psd_white[j] the PSD near
    the carrier, which the ISF's other harmonics fold down. A source that follows the waveform (cyclostationary) is
    taken as the stationary noise scaled by the square root of its PSD at each phase.
    """
    offset = _finite("offset", offset, size=1)
    isf = _finite("isf", isf, size=4)
    psd_low = _finite("psd_low", psd_low, ndim=2, size=4)
    psd_white = _finite("psd_white", psd_white, size=4)
    if psd_low.shape != (isf.size, offset.size) or psd_white.shape != isf.shape:
        raise NoiseError(f"PSD shapes {psd_low.shape} and {psd_white.shape} do not fit {isf.size} phases and "
                         f"{offset.size} offsets")
    if np.any(psd_low < 0) or np.any(psd_white < 0):
        raise NoiseError("a noise PSD is negative")
    mean_low = np.mean(isf[:, None] * np.sqrt(psd_low), axis=0)
    mean_white = np.mean(isf * np.sqrt(psd_white))
    folded = np.mean(isf ** 2 * psd_white) - mean_white ** 2
    scale = (2 * math.pi * offset) ** 2
    return mean_low ** 2 / scale, folded / scale


def node_phase_psd(offset, isf, psd_low, psd_white):
    """One-sided phase PSD (rad^2/Hz) of one node's noise current through its ISF (see node_parts)."""
    upconverted, folded = node_parts(offset, isf, psd_low, psd_white)
    return upconverted + folded


def held_to_grid(values, points):
    """Values at evenly spaced held points of one cycle (first axis), interpolated onto an even grid of points."""
    values = np.asarray(values, dtype=float)
    held = values.shape[0]
    if held < 2 or not np.all(np.isfinite(values)):
        raise NoiseError("held-point values must be finite, at two points at least")
    phases = np.arange(held) / held
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    grid = np.arange(points) / points
    flat = values.reshape(held, -1)
    out = np.stack([np.interp(grid, wrapped, np.tile(flat[:, m], 3)) for m in range(flat.shape[1])], axis=1)
    return out.reshape((points,) + values.shape[1:])


def ring_phase_psd(offset, isf, psd_low, psd_white, copies, part="both"):
    """Free-running ring phase PSD of copies equal nodes, each with its ISF and its held-point noise.

    part picks the up-converted ("low"), the folded ("white") or both parts.
    """
    if copies < 1:
        raise NoiseError("a ring needs at least one node")
    isf = _finite("isf", isf, size=4)
    upconverted, folded = node_parts(offset, isf, held_to_grid(psd_low, isf.size), held_to_grid(psd_white, isf.size))
    parts = {"low": upconverted, "white": folded, "both": upconverted + folded}
    if part not in parts:
        raise NoiseError(f"part {part!r} is not one of {sorted(parts)}")
    return copies * parts[part]


def gated_psd(psd_low, duty):
    """PSD of a noise current present for duty of each cycle: d^2 of its baseband and d(1 - d) of its white level."""
    psd_low = _finite("psd_low", psd_low)
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty!r} must lie in (0, 1]")
    return duty ** 2 * psd_low + duty * (1 - duty) * psd_low[-1]


# Loop shaping

def vctrl_to_ring(p, offset, psd_vctrl):
    """Ring phase PSD of a noise voltage on VCTRL (V^2/Hz), through the ring's gain and the loop's high pass."""
    gain = p.kvco / offset * np.abs(loop.vtoi_lag(p, offset))
    return gain ** 2 * np.abs(loop.ring_noise_transfer(p, offset)) ** 2 * psd_vctrl


def ring_to_output(p, offset, psd_ring):
    """Closed-loop ring phase PSD of the free-running ring's own phase noise."""
    return np.abs(loop.ring_noise_transfer(p, offset)) ** 2 * psd_ring


def pump_to_ring(p, offset, psd_current):
    """Ring phase PSD of a noise current averaged over the reference cycle (A^2/Hz), referred as reference phase."""
    return np.abs(loop.closed_loop(p, offset)) ** 2 * (2 * math.pi / p.icp) ** 2 * psd_current


def timing_to_ring(p, offset, psd_timing):
    """Ring phase PSD of edge timing noise (s^2/Hz) on the reference or feedback edge."""
    return np.abs(loop.closed_loop(p, offset)) ** 2 * (2 * math.pi * p.f_ref) ** 2 * psd_timing


# Edges

def edge_timing_psd(offset, psd_input, slope, stages=1, folded_bandwidth=0.0, edge_rate=None):
    """Timing noise PSD (s^2/Hz) of a CMOS or CML edge.

    psd_input is the input-referred noise voltage (V^2/Hz) at a bias point near the switching threshold and slope
    the input edge's slope there (V/s). Every stage of a chain is counted as noisy as the first. White noise in the
    block's bandwidth folds into the offset band once per edge: the white level psd_input[-1] is spread over half
    the edge rate.
    """
    offset = _finite("offset", offset)
    psd_input = _finite("psd_input", psd_input)
    if psd_input.shape != offset.shape or np.any(psd_input < 0):
        raise NoiseError("input noise must be a non-negative PSD on the offset grid")
    if not slope > 0 or stages < 1:
        raise NoiseError(f"edge slope {slope!r} and stages {stages!r} must be positive")
    folded = 0.0
    if folded_bandwidth > 0:
        if not edge_rate or edge_rate <= 0:
            raise NoiseError("folding needs the edge rate")
        folded = psd_input[-1] * folded_bandwidth / (edge_rate / 2)
    return stages * (psd_input + folded) / slope ** 2


# Integration

def integrate(offset, psd, low=BAND[0], high=BAND[1]):
    """Integral of a one-sided PSD from low to high, trapezoidal in log-log between the given offsets."""
    offset = _finite("offset", offset)
    psd = _finite("psd", psd)
    if offset.shape != psd.shape or np.any(np.diff(offset) <= 0) or np.any(psd < 0):
        raise NoiseError("offsets must increase and the PSD must be non-negative and of equal length")
    if offset[0] > low * (1 + 1e-9) or offset[-1] < high * (1 - 1e-9):
        raise NoiseError(f"offsets {offset[0]:.3g} to {offset[-1]:.3g} Hz do not cover {low:.3g} to {high:.3g} Hz")
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(grid), np.log(offset), np.log(np.maximum(psd, floor))))
    return float(np.trapezoid(values, grid))


def rms_jitter_s(offset, psd_ring, f_ring, psd_output_timing=None, divide=2):
    """RMS jitter (s) at the outputs behind a divide-by-divide of ring phase psd_ring (rad^2/Hz, one-sided).

    Output edges add their own timing PSD (s^2/Hz). The divider halves the phase and halves the frequency, so a
    ring phase error becomes the same time error at the outputs.
    """
    if f_ring <= 0 or divide < 1:
        raise NoiseError("ring frequency and division must be positive")
    f_out = f_ring / divide
    phase = integrate(offset, np.asarray(psd_ring, dtype=float) / divide ** 2)
    timing = 0.0 if psd_output_timing is None else integrate(offset, psd_output_timing)
    return math.sqrt(phase / (2 * math.pi * f_out) ** 2 + timing)


def dbc(psd_phase):
    """L(f) in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.maximum(np.asarray(psd_phase, dtype=float), 1e-300) / 2)


# Whole estimate

KINDS = {"vctrl", "ring", "current", "input_timing", "output_timing"}


def estimate(p, f_ring, offset, sources, divide=2):
    """Phase PSD at the I/Q outputs of each source, and the integrated jitter with each source's share.

    sources maps a name to (kind, PSD on offset): "vctrl" V^2/Hz on VCTRL, "ring" the free-running ring's own phase
    (rad^2/Hz), "current" A^2/Hz averaged into the pump output, "input_timing" s^2/Hz on the reference or feedback
    edge, "output_timing" s^2/Hz added at the outputs.
    """
    offset = _finite("offset", offset)
    if not sources:
        raise NoiseError("no noise source given")
    f_out = f_ring / divide
    output = {}
    for name, (kind, psd) in sources.items():
        psd = _finite(name, psd)
        if psd.shape != offset.shape or np.any(psd < 0):
            raise NoiseError(f"{name}: PSD must be non-negative on the offset grid")
        if kind == "vctrl":
            ring = vctrl_to_ring(p, offset, psd)
        elif kind == "ring":
            ring = ring_to_output(p, offset, psd)
        elif kind == "current":
            ring = pump_to_ring(p, offset, psd)
        elif kind == "input_timing":
            ring = timing_to_ring(p, offset, psd)
        elif kind == "output_timing":
            output[name] = (2 * math.pi * f_out) ** 2 * psd
            continue
        else:
            raise NoiseError(f"{name}: unknown kind {kind!r}, not one of {sorted(KINDS)}")
        output[name] = ring / divide ** 2
    variance = {name: integrate(offset, psd) / (2 * math.pi * f_out) ** 2 for name, psd in output.items()}
    total = sum(variance.values())
    return {"psd": output, "jitter_s": math.sqrt(total),
            "share_pct": {name: 100 * value / total for name, value in variance.items()},
            "jitter_by_source_s": {name: math.sqrt(value) for name, value in variance.items()}}


# Runs

def _bench():
    path = Path(__file__).resolve().parent.parent / "bench" / "noise.py"
    spec = importlib.util.spec_from_file_location("noise_bench", path)
    if spec is None or not path.is_file():
        raise NoiseError(f"no noise bench at {path}")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def jitter(folder, blocks, loop_for=None, n=32):
    """Run the noise decks at the lock point for n of a model bench's block measurements (bench/noise.py).

    Returns the figures as a dict, jitter_ps first. It is an estimate from simulated sensitivities and device noise,
    never a noise transient.
    """
    return _bench().jitter(folder, blocks, loop_for=loop_for, n=n)


def add_jobs(jobs, folder, n=32):
    """The same runs as jobs beside the block jobs of a model bench (bench/noise.py add_jobs), 'jitter' giving
    the figures."""
    return _bench().add_jobs(jobs, folder, n=n)
