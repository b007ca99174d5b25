import math

import numpy as np
import pytest
from scipy import linalg, optimize

from model import loop
from model.loop import LoopParameters


def typical(**changes):
    values = dict(icp=55e-6, r1=10e3, c1=20e-12, c2=0.65e-12, kvco=1.0e9, n=28)
    values.update(changes)
    return LoopParameters(**values)


def pulse_loop(p, step, cycles):
    """Event-by-event loop with pump pulses of their real width, for comparison with the impulse model.

    The reference steps ahead by step at edge 0. Each feedback edge is found on the state trajectory, and the pump
    runs between the reference and feedback edges with the sign of the error.
    """
    a, b, c = loop._state_space(p)

    def advance(state, current, time):
        augmented = np.zeros((size + 1, size + 1))
        augmented[:size, :size], augmented[:size, size] = a, b * current
        return (linalg.expm(augmented * time) @ np.r_[state, 1.0])[:size]

    size = c.size
    state, now, errors = np.zeros(size), 0.0, []
    for k in range(cycles):
        reference = k * p.period - step
        # feedback edge k where t + advance(t) = kT, with the pump off until the first of the two edges
        def edge_without_pump(t):
            return t - k * p.period + c @ advance(state, 0.0, t - now)

        if edge_without_pump(reference) < 0:
            before = advance(state, 0.0, reference - now)
            feedback = optimize.brentq(
                lambda t: t - k * p.period + c @ advance(before, p.icp, t - reference),
                reference, reference + p.period / 2, xtol=1e-16)
            state = advance(before, p.icp, feedback - reference)
            now = feedback
        else:
            feedback = optimize.brentq(edge_without_pump, now, reference, xtol=1e-16)
            at_feedback = advance(state, 0.0, feedback - now)
            state = advance(at_feedback, -p.icp, reference - feedback)
            now = reference
        errors.append(feedback - reference)
    return np.array(errors)


# architecture's typical case, N = 28

def test_typical_crossover_bandwidth_and_margin():
    p = typical()
    assert loop.crossover_hz(p) == pytest.approx(3.2e6, rel=0.05)
    assert loop.bandwidth_hz(p) == pytest.approx(4.9e6, rel=0.15)
    assert loop.phase_margin_deg(p) == pytest.approx(63, abs=5)


def test_exact_figures_of_the_sampled_loop():
    # The impulse-invariant loop gives 67.4 deg where a T/2 hold delay on the continuous loop gives 63.0 deg.
    p = typical()
    assert loop.crossover_hz(p) == pytest.approx(3.128e6, rel=0.01)
    assert loop.bandwidth_hz(p) == pytest.approx(4.36e6, rel=0.02)
    assert loop.phase_margin_deg(p) == pytest.approx(67.4, abs=0.5)


def test_double_pump_current_moves_every_figure():
    base, doubled = typical(), typical(icp=110e-6)
    assert loop.crossover_hz(doubled) / loop.crossover_hz(base) == pytest.approx(1.93, rel=0.05)
    assert loop.bandwidth_hz(doubled) > 1.8 * loop.bandwidth_hz(base)
    assert abs(loop.phase_margin_deg(doubled) - loop.phase_margin_deg(base)) > 0.5


def test_extra_capacitance_and_vtoi_lag_cost_margin():
    base = loop.phase_margin_deg(typical())
    assert loop.phase_margin_deg(typical(c2=1.25e-12)) < base - 4
    assert loop.phase_margin_deg(typical(vtoi_pole_hz=30e6)) < base - 4


def test_continuous_loop_gain_above_the_zero():
    # above the zero and below the C2 pole, |L| is close to Icp R1 Kvco / (2 pi f N)
    p = typical()
    expected = 55e-6 * 10e3 * 1.0e9 / (2 * math.pi * 5e6 * 28)
    assert abs(loop.open_loop(p, 5e6)) == pytest.approx(expected, rel=0.05)
    assert np.angle(loop.open_loop(p, 1e3), deg=True) == pytest.approx(-180, abs=1)


def test_sampled_gain_is_the_sum_of_aliases():
    p = typical()
    aliases = np.arange(-20000, 20001)
    for f in (0.5e6, 3e6, 20e6):
        total = np.sum(loop.open_loop(p, f + aliases * p.f_ref))
        assert loop.sampled_open_loop(p, f) == pytest.approx(total, rel=1e-4)


def test_closed_loop_tends_to_n_and_rolls_off():
    p = typical()
    assert abs(loop.closed_loop(p, 1e3)) == pytest.approx(28, rel=1e-3)
    assert abs(loop.closed_loop(p, 40e6)) < 28 / 10
    assert abs(loop.ring_noise_transfer(p, 1e3)) < 1e-3
    assert abs(loop.ring_noise_transfer(p, 40e6)) == pytest.approx(1, abs=0.2)


# phase step

def test_step_starts_at_the_step_and_decays_with_the_right_sign():
    p = typical()
    for step in (0.5e-9, -0.5e-9):
        error = loop.phase_step(p, step, 60)
        assert error[0] == step
        assert 0 < error[1] / step < 1
        assert abs(error[-1]) < 0.05 * abs(step)
        assert np.all(np.abs(error[1:]) < abs(step))


@pytest.mark.parametrize("pole", [math.inf, 60e6])
def test_step_matches_a_loop_with_real_pulse_widths(pole):
    p = typical(vtoi_pole_hz=pole)
    step = 0.1e-9
    reference = pulse_loop(p, step, 40)
    model = loop.phase_step(p, step, 40)
    assert np.max(np.abs(model - reference)) < 0.01 * step


def test_fitted_gain_recovers_a_scaled_pump():
    p = typical()
    measured = loop.phase_step(typical(icp=1.3 * 55e-6), 0.5e-9, 40)
    assert loop.fit_loop_gain(p, measured, 0.5e-9) == pytest.approx(1.3, rel=1e-3)


def test_loop_with_too_much_gain_is_unstable():
    assert np.max(np.abs(loop.closed_loop_poles(typical()))) < 1
    assert np.max(np.abs(loop.closed_loop_poles(typical(icp=55e-6 * 40)))) > 1


# garbled input

@pytest.mark.parametrize("changes", [
    dict(r1=-10e3), dict(n=0), dict(n=28.5), dict(c2=0.0), dict(icp=float("nan")), dict(kvco=float("inf")),
    dict(vtoi_pole_hz=-1.0), dict(c1="20p"),
])
def test_garbled_parameters_raise(changes):
    with pytest.raises(ValueError):
        typical(**changes)


def test_garbled_step_arguments_raise():
    with pytest.raises(ValueError):
        loop.phase_step(typical(), 0.5e-9, 0)
    with pytest.raises(ValueError):
        loop.phase_step(typical(), float("nan"), 10)
    with pytest.raises(ValueError):
        loop.fit_loop_gain(typical(), [0.5e-9, float("nan"), 0.1e-9], 0.5e-9)


def test_continuous_margin_agrees_with_python_control():
    import control

    p = typical()
    s = control.tf("s")
    cs = p.c1 * p.c2 / (p.c1 + p.c2)
    filter_tf = (1 + s * p.r1 * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r1 * cs))
    _, margin, _, crossover = control.margin(p.icp * p.kvco * filter_tf / (p.n * s))
    frequency = crossover / (2 * math.pi)
    assert abs(loop.open_loop(p, frequency)) == pytest.approx(1, rel=1e-3)
    assert 180 + np.angle(loop.open_loop(p, frequency), deg=True) == pytest.approx(margin, abs=0.05)
    # sampling costs the typical loop about 1.3 degrees
    assert margin - loop.phase_margin_deg(p) == pytest.approx(1.3, abs=0.3)


def test_step_with_a_straight_charge_curve_is_the_linear_step():
    p = typical()
    linear = loop.phase_step(p, 0.5e-9, 40)
    curve = loop.phase_step(p, 0.5e-9, 40, charge=lambda error: p.icp * error)
    assert np.allclose(curve, linear, rtol=0, atol=1e-18)


def test_step_with_less_charge_at_large_errors_settles_slower():
    p = typical()
    # the charge falls to 0.7 of icp x error at 0.5 ns, and the fitted gain on the linear model follows it
    curve = loop.phase_step(p, 0.5e-9, 40, charge=lambda error: p.icp * error * (1 - 0.6 * abs(error) / 1e-9))
    linear = loop.phase_step(p, 0.5e-9, 40)
    assert curve[3] > linear[3] > 0
    assert 0.7 < loop.fit_loop_gain(p, curve, 0.5e-9) < 0.95
    fitted = loop.fit_loop_gain(p, curve, 0.5e-9,
                                charge=lambda error: p.icp * error * (1 - 0.6 * abs(error) / 1e-9))
    assert fitted == pytest.approx(1.0, rel=1e-3)
