import numpy as np
import pytest

from sim import measure


def square(period, delay, high_share, stop, step=1e-12, low=0.0, high=1.2, edge=10e-12):
    """Trapezoid clock with finite edges."""
    t = np.arange(0.0, stop, step)
    phase = np.mod(t - delay, period) / period
    rise = edge / period
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < high_share, 1.0,
                          np.where(phase < high_share + rise, 1.0 - (phase - high_share) / rise, 0.0)))
    return t, low + (high - low) * v


# crossings and frequency

def test_sine_frequency_is_exact():
    t = np.linspace(0, 20e-9, 20001)
    v = 0.6 + 0.3 * np.sin(2 * np.pi * 1.25e9 * t)
    assert measure.frequency(t, v, 0.6, skip=1e-9) == pytest.approx(1.25e9, rel=1e-5)


def test_rising_and_falling_edges_differ():
    t, v = square(1e-9, 0.2e-9, 0.5, 5e-9)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert rises[0] == pytest.approx(0.205e-9, abs=1e-13)
    assert falls[0] == pytest.approx(0.705e-9, abs=1e-13)


@pytest.mark.parametrize("t, v", [
    (np.arange(10.0), np.arange(9.0)),
    (np.arange(10.0), np.r_[np.arange(9.0), np.nan]),
    (np.r_[0, 2, 1, 3.0], np.arange(4.0)),
    (np.array([1.0]), np.array([1.0])),
])
def test_garbled_waveform_fails(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_too_few_edges_fail():
    t, v = square(10e-9, 1e-9, 0.5, 15e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0.6)


def test_unknown_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "both")


# phase error

@pytest.mark.parametrize("skew", [30e-12, -45e-12])
def test_phase_error_sign(skew):
    reference = np.arange(10) * 10e-9 + 1e-9
    feedback = reference + skew
    times, error = measure.phase_errors(reference, feedback)
    assert times.size == 10
    assert np.allclose(error, skew, atol=1e-15)


def test_phase_error_pairs_nearest_edge():
    reference = np.arange(10) * 10e-9
    feedback = np.arange(-1, 11) * 10e-9 + 2e-9
    _, error = measure.phase_errors(reference, feedback)
    assert np.allclose(error, 2e-9)


def test_phase_error_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0, 1e-8], [0, 1e-8, 2e-8])
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0, 2e-8, 1e-8], [0, 1e-8, 2e-8])


# quadrature and duty

def iq_edges(period=625e-12, skews=(0, 0, 0, 0), duties=(0.5, 0.5, 0.5, 0.5), cycles=20):
    rises, falls = {}, {}
    for index, name in enumerate(measure.PHASES):
        delay = 100e-12 + index * period / 4 + skews[index]
        t, v = square(period, delay, duties[index], cycles * period, step=0.5e-12)
        rises[name] = measure.crossings(t, v, 0.6, "rise")
        falls[name] = measure.crossings(t, v, 0.6, "fall")
    return rises, falls


def test_ideal_quadrature():
    rises, _ = iq_edges()
    steps, worst = measure.quadrature(rises)
    assert set(steps) == {"i_q", "q_ib", "ib_qb", "qb_i"}
    assert worst == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("skew_q, skew_ib, expected", [(2.0, -5.0, 7.0), (-5.0, 2.0, 7.0)])
def test_known_skew_in_both_orders(skew_q, skew_ib, expected):
    period = 625e-12
    degree = period / 360
    rises, _ = iq_edges(period, skews=(0, skew_q * degree, skew_ib * degree, 0))
    steps, worst = measure.quadrature(rises)
    assert worst == pytest.approx(expected, abs=0.05)
    assert steps["i_q"] == pytest.approx(90 + skew_q, abs=0.05)


def test_swapped_i_and_q_is_caught():
    rises, _ = iq_edges()
    rises["i"], rises["q"] = rises["q"], rises["i"]
    _, worst = measure.quadrature(rises)
    assert worst > 100


def test_quadrature_needs_every_output():
    rises, _ = iq_edges()
    del rises["qb"]
    with pytest.raises(measure.MeasureError):
        measure.quadrature(rises)


def test_quadrature_catches_a_halved_output():
    rises, _ = iq_edges()
    rises["q"] = rises["q"][::2]
    with pytest.raises(measure.MeasureError):
        measure.quadrature(rises)


@pytest.mark.parametrize("share", [0.48, 0.53])
def test_duty(share):
    rises, falls = iq_edges(duties=(share,) * 4)
    assert measure.duty(rises["i"], falls["i"]) == pytest.approx(100 * share, abs=0.05)


def test_duty_swapped_edges_differ():
    rises, falls = iq_edges(duties=(0.45,) * 4)
    assert measure.duty(falls["i"], rises["i"]) == pytest.approx(55.0, abs=0.05)


def test_duty_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.duty([1e-9, 2e-9], [1.5e-9, 2.5e-9])


# duty of each cycle, and its settling

def clock_edges(highs, period=625e-12, start=100e-12):
    """Rising edges one period apart and a falling edge after each, high for the given shares of each cycle."""
    rises = start + period * np.arange(len(highs) + 1)
    falls = rises[:-1] + period * np.asarray(highs)
    return rises, falls


def test_cycle_duties_are_exact():
    highs = [0.5, 0.47, 0.53, 0.5]
    duties = measure.cycle_duties(*clock_edges(highs))
    assert duties == pytest.approx([100 * share for share in highs], abs=1e-9)


@pytest.mark.parametrize("odd, expected", [(0.46, (46.0, 50.0)), (0.54, (50.0, 54.0))])
def test_settled_duty_reports_the_worst_cycle(odd, expected):
    highs = [0.5] * 24
    highs[7] = odd
    highs[17] = odd
    low, high, drift = measure.settled_duty(*clock_edges(highs))
    assert (low, high) == pytest.approx(expected, abs=1e-9)
    assert drift == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("direction", [1, -1])
def test_drifting_duty_fails(direction):
    # 0.1 point per 12 cycles, as a slewing duty loop moved
    highs = 0.5 + direction * 1e-3 * np.arange(24) / 12
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settled_duty(*clock_edges(highs))


def test_settled_duty_swapped_edges_read_the_complement():
    rises, falls = clock_edges([0.45] * 24)
    shifted = np.append(falls, falls[-1] + 625e-12)
    low, high, _ = measure.settled_duty(shifted, rises[1:])
    assert low == pytest.approx(55.0, abs=1e-6) and high == pytest.approx(55.0, abs=1e-6)


def test_missing_falling_edge_fails():
    rises, falls = clock_edges([0.5] * 24)
    with pytest.raises(measure.MeasureError):
        measure.cycle_duties(rises, np.delete(falls, 10))


def test_too_few_cycles_fail():
    with pytest.raises(measure.MeasureError):
        measure.settled_duty(*clock_edges([0.5] * 3))


# reference spur

def modulated(lower_dbc, upper_dbc, carrier=1.6e9, offset=100e6, stop=400e-9):
    t = np.arange(0, stop + 2e-12, 2e-12)
    v = np.cos(2 * np.pi * carrier * t)
    v += 10 ** (lower_dbc / 20) * np.cos(2 * np.pi * (carrier - offset) * t)
    v += 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * (carrier + offset) * t)
    return t, v


@pytest.mark.parametrize("lower, upper", [(-40.0, -50.0), (-50.0, -40.0)])
def test_spur_takes_the_larger_sideband(lower, upper):
    t, v = modulated(lower, upper)
    assert measure.spur_dbc(t, v, 1.6e9, 100e6, 200e-9, 400e-9) == pytest.approx(-40.0, abs=0.3)


def test_spur_on_a_clean_square_wave_is_low():
    t, v = square(625e-12, 0, 0.5, 401e-9, step=2e-12)
    assert measure.spur_dbc(t, v, 1.6e9, 100e6, 200e-9, 400e-9) < -80


def test_spur_window_outside_run_fails():
    t, v = modulated(-40, -40, stop=100e-9)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(t, v, 1.6e9, 100e6, 0, 200e-9)


def test_spur_window_too_short_fails():
    t, v = modulated(-40, -40)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(t, v, 1.6e9, 100e6, 0, 20e-9)


# settle time

def exponential(start, begin, end, tau, stop=1e-6, step=1e-9):
    t = np.arange(0.0, stop, step)
    v = np.where(t < start, begin, end + (begin - end) * np.exp(-(t - start) / tau))
    return t, v


def test_settle_time_of_an_exponential():
    # 0.25 V falling with 40 ns: within 2.5 mV after 40 ns x ln(100)
    t, v = exponential(20e-9, 0.55, 0.30, 40e-9)
    assert measure.settle_time(t, v, 20e-9, 0.30, 2.5e-3) == pytest.approx(40e-9 * np.log(100), rel=0.01)
    t, v = exponential(20e-9, 0.55, 0.80, 80e-9)
    assert measure.settle_time(t, v, 20e-9, 0.80, 2.5e-3) == pytest.approx(80e-9 * np.log(100), rel=0.01)


def test_settle_time_counts_the_last_excursion():
    t, v = exponential(20e-9, 0.55, 0.30, 10e-9)
    v = np.where((t > 500e-9) & (t < 510e-9), 0.31, v)
    assert measure.settle_time(t, v, 20e-9, 0.30, 2.5e-3) == pytest.approx(490e-9, abs=2e-9)


def test_settle_time_of_a_signal_already_there():
    t = np.linspace(0, 1e-6, 101)
    assert measure.settle_time(t, np.full(t.size, 0.3), 0.0, 0.3, 1e-3) == 0.0


def test_settle_time_never_settled_fails():
    t, v = exponential(20e-9, 0.55, 0.30, 400e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 20e-9, 0.30, 2.5e-3)


def test_settle_time_garbled_input_fails():
    t, v = exponential(20e-9, 0.55, 0.30, 40e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v[:-1], 20e-9, 0.30, 2.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 2e-6, 0.30, 2.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 20e-9, 0.30, 0.0)
