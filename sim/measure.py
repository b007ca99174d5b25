"""Edge, phase, duty and spectrum measurements on simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape: {t.shape} against {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("time or signal holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation."""
    t, v = _checked(t, v)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, skip=0.0, edges=3):
    """Mean frequency over the complete cycles after skip."""
    rises = crossings(t, v, level)
    rises = rises[rises >= skip]
    if rises.size < edges:
        raise MeasureError(f"{rises.size} rising edges after {skip:g} s, fewer than {edges}")
    return (rises.size - 1) / (rises[-1] - rises[0])


def _edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasureError(f"{name}: fewer than three edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times are not finite and increasing")
    return edges


def phase_errors(reference, feedback):
    """Feedback edge time minus the nearest reference edge, for each reference edge that has a neighbour."""
    reference = _edge_array(reference, "reference")
    feedback = _edge_array(feedback, "feedback")
    period = np.median(np.diff(reference))
    after = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    nearest = np.where(np.abs(feedback[after] - reference) < np.abs(feedback[after - 1] - reference),
                       feedback[after], feedback[after - 1])
    error = nearest - reference
    keep = np.abs(error) < period / 2
    if not np.any(keep):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return reference[keep], error[keep]


PHASES = ("i", "q", "ib", "qb")


def _rising_edge_delays(first, second, period):
    """Delay from each rising edge of first to the next rising edge of second, as a share of the period."""
    after = np.searchsorted(second, first, side="right")
    valid = after < second.size
    if not np.any(valid):
        raise MeasureError("no edge of the second output follows the first")
    return (second[after[valid]] - first[valid]) / period


def quadrature(rises):
    """Phase in degrees from each output to the next of I, Q, IB, QB, and the worst error from 90.

    rises maps each of i, q, ib, qb to its rising-edge times. Each step's phase is its mean over the cycles, so a
    swap of two outputs shows as a step of 270 degrees.
    """
    missing = [name for name in PHASES if name not in rises]
    if missing:
        raise MeasureError(f"no edges for {', '.join(missing)}")
    edges = {name: _edge_array(rises[name], name) for name in PHASES}
    period = float(np.mean(np.diff(edges["i"])))
    for name in PHASES:
        spread = np.mean(np.diff(edges[name]))
        if abs(spread - period) > 0.01 * period:
            raise MeasureError(f"{name} runs at another period ({spread:.4g} s against {period:.4g} s)")
    steps = {}
    for first, second in zip(PHASES, PHASES[1:] + PHASES[:1]):
        steps[f"{first}_{second}"] = 360.0 * float(np.mean(_rising_edge_delays(edges[first], edges[second], period)))
    worst = max(abs(phase - 90.0) for phase in steps.values())
    return steps, worst


def duty(rises, falls):
    """Mean share of each period for which the output is high, in percent."""
    rises = _edge_array(rises, "rising edges")
    falls = _edge_array(falls, "falling edges")
    period = float(np.mean(np.diff(rises)))
    after = np.searchsorted(falls, rises[:-1], side="right")
    valid = after < falls.size
    high = falls[after[valid]] - rises[:-1][valid]
    if high.size == 0 or np.any(high <= 0) or np.any(high >= period):
        raise MeasureError("falling edges do not interleave with the rising edges")
    return 100.0 * float(np.mean(high)) / period


# A settled clock's duty moves by less than this between the first and last window, in percentage points. The
# duty loop of an earlier converter drifted 0.06 to 0.12 points per 10 ns.
DUTY_DRIFT = 0.05


def cycle_duties(rises, falls):
    """Share of each whole cycle, rising edge to the next, for which the output is high, in percent."""
    rises = _edge_array(rises, "rising edges")
    falls = _edge_array(falls, "falling edges")
    periods = np.diff(rises)
    after = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(after >= falls.size):
        raise MeasureError("a cycle has no falling edge")
    high = falls[after] - rises[:-1]
    if np.any(high >= periods):
        raise MeasureError("falling edges do not interleave with the rising edges")
    return 100.0 * high / periods


def settled_duty(rises, falls, windows=2, tolerance=DUTY_DRIFT):
    """Lowest and highest duty of any whole cycle, in percent, and the change of the mean duty from the first to the
    last of `windows` equal windows. A clock whose duty still moves by more than tolerance is not settled, and fails.
    """
    duties = cycle_duties(rises, falls)
    if windows < 2 or duties.size < 2 * windows:
        raise MeasureError(f"{duties.size} cycles for {windows} windows of at least two")
    parts = np.array_split(duties, windows)
    drift = float(np.mean(parts[-1]) - np.mean(parts[0]))
    if abs(drift) > tolerance:
        raise MeasureError(f"duty moves {drift:+.3f} points over the measured cycles, more than {tolerance}: "
                           "not settled")
    return float(np.min(duties)), float(np.max(duties)), drift


def spur_dbc(t, v, carrier, offset, start, stop):
    """Largest sideband at carrier +- offset relative to the carrier, over [start, stop], with a Hann window."""
    t, v = _checked(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run {t[0]:g} to {t[-1]:g} s")
    points = int(2 ** np.ceil(np.log2(40 * carrier * (stop - start))))
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, t, v)
    samples = (samples - samples.mean()) * np.hanning(points)
    spectrum = np.abs(np.fft.rfft(samples))
    bins = np.fft.rfftfreq(points, grid[1] - grid[0])
    resolution = bins[1]
    if offset < 3 * resolution:
        raise MeasureError(f"window of {stop - start:g} s resolves {resolution:g} Hz, too coarse for {offset:g} Hz")

    def peak(frequency):
        near = np.abs(bins - frequency) <= 1.5 * resolution
        return spectrum[near].max()

    main = peak(carrier)
    sideband = max(peak(carrier - offset), peak(carrier + offset))
    if main <= 0:
        raise MeasureError("no carrier in the window")
    return 20 * np.log10(max(sideband, 1e-30) / main)


def cycle_counts(clock, marks):
    """Clock cycles between consecutive marks, with the clock's phase interpolated between its edges.

    The count is fractional, so a mark that lands next to a clock edge cannot flip it by one.
    """
    clock = _edge_array(clock, "clock")
    marks = _edge_array(marks, "marks")
    if marks[0] < clock[0] or marks[-1] > clock[-1]:
        raise MeasureError(f"marks from {marks[0]:g} to {marks[-1]:g} s leave the clock's edges "
                           f"from {clock[0]:g} to {clock[-1]:g} s")
    phase = np.interp(marks, clock, np.arange(clock.size, dtype=float))
    return np.diff(phase)


def count_error(counts, ratio):
    """Largest difference in whole cycles between a count and the divide ratio."""
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 1 or counts.size == 0 or not np.all(np.isfinite(counts)):
        raise MeasureError("no finite counts")
    return int(np.max(np.abs(np.rint(counts) - ratio)))


def samples_before(t, v, edges, lead):
    """v at lead seconds before each edge, by linear interpolation."""
    t, v = _checked(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("no finite edge times")
    if lead < 0:
        raise MeasureError(f"lead must not be negative, not {lead:g}")
    moments = edges - lead
    if moments[0] < t[0] or moments[-1] > t[-1]:
        raise MeasureError(f"samples from {moments[0]:g} to {moments[-1]:g} s leave the run from {t[0]:g} to {t[-1]:g} s")
    return np.interp(moments, t, v)


def settle_time(t, v, start, target, tolerance):
    """Time from start until v last enters target +- tolerance and stays there to the end of the run."""
    t, v = _checked(t, v)
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, not {tolerance:g}")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run from {t[0]:g} to {t[-1]:g} s")
    after = t >= start
    outside = np.nonzero(after & (np.abs(v - target) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError(f"still {v[-1] - target:+.4g} from the target at the end of the run")
    # where the signal crosses the band's edge between the last sample outside and the next one
    edge = target + np.sign(v[last] - target) * tolerance
    share = (v[last] - edge) / (v[last] - v[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]) - start)
