import numpy as np
import pytest

from sim import measure

RING_PERIOD = 312.5e-12


def ring_edges(cycles=400, start=0.1e-9, period=RING_PERIOD):
    return start + period * np.arange(cycles)


def feedback_marks(edges, counts, first=5, delay=37e-12):
    """A feedback edge a fixed delay after every counts[k]-th clock edge."""
    index = first + np.r_[0, np.cumsum(counts)]
    return edges[index] + delay


# clock cycles between feedback edges

def test_exact_count():
    edges = ring_edges()
    counts = measure.cycle_counts(edges, feedback_marks(edges, [32] * 10))
    assert counts.size == 10
    assert np.allclose(counts, 32.0, atol=1e-9)
    assert measure.count_error(counts, 32) == 0


@pytest.mark.parametrize("wrong", [[32, 31, 32, 32], [32, 32, 32, 34]])
def test_slip_shows_in_both_orders(wrong):
    edges = ring_edges()
    counts = measure.cycle_counts(edges, feedback_marks(edges, wrong))
    assert measure.count_error(counts, 32) == max(abs(c - 32) for c in wrong)


def test_half_rate_clock_counts_half():
    edges = ring_edges()
    marks = feedback_marks(edges, [32] * 5)
    counts = measure.cycle_counts(edges[::2], marks)
    assert measure.count_error(counts, 16) == 0
    assert measure.count_error(counts, 32) == 16


def test_mark_next_to_a_clock_edge_keeps_its_count():
    edges = ring_edges()
    marks = feedback_marks(edges, [32] * 6, delay=RING_PERIOD - 1e-16)
    assert measure.count_error(measure.cycle_counts(edges, marks), 32) == 0


def test_marks_outside_the_clock_fail():
    edges = ring_edges(cycles=100)
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(edges, np.array([1e-9, 20e-9, 40e-9]))


@pytest.mark.parametrize("clock, marks", [
    ([1e-9, 2e-9], [1.1e-9, 1.5e-9, 1.9e-9]),
    (ring_edges()[::-1], ring_edges()[10:40:10]),
    (ring_edges(), [5e-9, np.nan, 8e-9]),
])
def test_garbled_edges_fail(clock, marks):
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(clock, marks)


@pytest.mark.parametrize("counts", [[], [32.0, np.nan], [[32.0, 32.0]]])
def test_garbled_counts_fail(counts):
    with pytest.raises(measure.MeasureError):
        measure.count_error(counts, 32)


# samples before an edge

def ramp_with_steps():
    """A node that steps up 2 mV at 1 ns after each 10 ns edge and holds in between."""
    t = np.arange(0, 100e-9, 1e-12)
    v = 0.5 + 2e-3 * np.floor((t - 1e-9) / 10e-9 + 1).clip(0)
    return t, v


def test_samples_miss_the_kick_after_the_edge():
    t, v = ramp_with_steps()
    edges = np.arange(1, 9) * 10e-9
    samples = measure.samples_before(t, v, edges, 50e-12)
    assert np.allclose(np.diff(samples), 2e-3, atol=1e-9)
    assert samples[0] == pytest.approx(0.502, abs=1e-9)


def test_samples_follow_the_edge_order():
    t = np.linspace(0, 10e-9, 1001)
    v = t * 1e8
    assert np.allclose(measure.samples_before(t, v, [8e-9, 2e-9], 1e-9), [0.7, 0.1])


@pytest.mark.parametrize("edges, lead", [([5e-9, 200e-9], 0.0), ([0.01e-9], 0.1e-9), ([], 0.0),
                                         ([5e-9, np.nan], 0.0), ([5e-9], -1e-12)])
def test_samples_outside_or_garbled_fail(edges, lead):
    t, v = ramp_with_steps()
    with pytest.raises(measure.MeasureError):
        measure.samples_before(t, v, edges, lead)
