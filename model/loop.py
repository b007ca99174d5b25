"""Sampled charge-pump loop: continuous, impulse-invariant z-domain and step models."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize


@dataclass
class LoopParameters:
    """One lock point of the loop.

    The pump moves a net charge of icp * t_e into VCTRL in the reference cycle whose phase error is t_e, with t_e the
    time from the REF_CLK rising edge to the FB rising edge (positive when the reference leads, which charges VCTRL
    and speeds the ring). icp is therefore the slope of the measured charge against phase error, in C/s = A.
    c2 holds every capacitance on VCTRL, and vtoi_pole_hz the first-order lag from VCTRL to the ring frequency.
    """

    icp: float
    r1: float
    c1: float
    c2: float
    kvco: float
    n: int
    f_ref: float = 100e6
    vtoi_pole_hz: float = math.inf

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "c2", "kvco", "f_ref", "vtoi_pole_hz"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or math.isnan(value) or value <= 0:
                raise ValueError(f"loop parameter {name} = {value!r} must be a positive number")
        if isinstance(self.n, bool) or int(self.n) != self.n or self.n < 1:
            raise ValueError(f"divide ratio n = {self.n!r} must be a positive integer")
        for name in ("icp", "r1", "c1", "c2", "kvco", "f_ref"):
            if math.isinf(getattr(self, name)):
                raise ValueError(f"loop parameter {name} must be finite")

    @property
    def period(self):
        return 1 / self.f_ref


def _s(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def filter_impedance(p, f):
    """Impedance of R1 + C1 in parallel with C2, seen by the pump at VCTRL."""
    s = _s(f)
    return (1 + s * p.r1 * p.c1) / (s * (p.c1 + p.c2 + s * p.r1 * p.c1 * p.c2))


def vtoi_lag(p, f):
    if math.isinf(p.vtoi_pole_hz):
        return np.ones_like(_s(f))
    return 1 / (1 + _s(f) / (2 * np.pi * p.vtoi_pole_hz))


def open_loop(p, f):
    """Continuous loop gain: the pump's average current icp * f_ref * t_e, the filter, the ring and 1/N.

    The feedback edge advances by (Kvco / (N f_ref)) times the integral of the control voltage, so in seconds of
    phase error L(s) = icp Kvco Z(s) / (N s).
    """
    return p.icp * p.kvco * filter_impedance(p, f) * vtoi_lag(p, f) / (p.n * _s(f))


def _state_space(p):
    """States: C1 voltage, VCTRL, [control seen by the ring,] feedback edge advance (s). Input: charge into VCTRL."""
    ring_gain = p.kvco / (p.n * p.f_ref)
    lagged = math.isfinite(p.vtoi_pole_hz)
    size = 4 if lagged else 3
    a = np.zeros((size, size))
    a[0, 0], a[0, 1] = -1 / (p.r1 * p.c1), 1 / (p.r1 * p.c1)
    a[1, 0], a[1, 1] = 1 / (p.r1 * p.c2), -1 / (p.r1 * p.c2)
    if lagged:
        pole = 2 * np.pi * p.vtoi_pole_hz
        a[2, 1], a[2, 2] = pole, -pole
        a[3, 2] = ring_gain
    else:
        a[2, 1] = ring_gain
    b = np.zeros(size)
    b[1] = 1 / p.c2
    c = np.zeros(size)
    c[-1] = 1.0
    return a, b, c


def _sampled(p):
    """Transition over one reference period, and the state kick of one cycle's charge icp * t_e (impulse invariance).

    The state is ordered as in _state_space: C1 voltage first, the feedback edge advance last.

    Each cycle's charge is taken as an impulse at the reference edge (Hein and Scott), which holds while the pump
    pulse is short against the period.
    """
    a, b, c = _state_space(p)
    transition = linalg.expm(a * p.period)
    return transition, transition @ b * p.icp, c


def sampled_open_loop(p, f):
    """z-domain loop gain G(z) = C (zI - Phi)^-1 Phi B icp at z = exp(j 2 pi f / f_ref)."""
    transition, kick, c = _sampled(p)
    z = np.exp(_s(f) * p.period)
    identity = np.eye(transition.shape[0])
    flat = np.atleast_1d(z)
    gain = np.array([c @ np.linalg.solve(point * identity - transition, kick) for point in flat])
    return gain.reshape(np.shape(z))


def closed_loop(p, f):
    """Ring phase over reference phase, N L(s) / (1 + G(exp(sT))), the baseband term of the sampled loop.

    It tends to N at low frequency and is meant for shaping reference, detector, pump and filter noise.
    """
    return p.n * open_loop(p, f) / (1 + sampled_open_loop(p, f))


def ring_noise_transfer(p, f):
    """Ring phase noise to ring output phase, 1 - L(s) / (1 + G(exp(sT))), a high pass."""
    return 1 - open_loop(p, f) / (1 + sampled_open_loop(p, f))


# search grid for crossings, well above 1/(2 pi R1 C1) and below f_ref / 2
def _grid(p):
    return np.logspace(math.log10(p.f_ref * 1e-5), math.log10(0.499 * p.f_ref), 2000)


def _first_crossing(function, grid, level):
    values = np.array([function(f) for f in grid]) - level
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no crossing below f_ref / 2; the loop is unstable or out of range")
    index = below[0]
    return optimize.brentq(lambda f: function(f) - level, grid[index - 1], grid[index], xtol=1e-3)


def crossover_hz(p):
    """Frequency where the sampled loop gain falls through one."""
    return _first_crossing(lambda f: abs(sampled_open_loop(p, f)), _grid(p), 1.0)


def phase_margin_deg(p):
    gain = sampled_open_loop(p, crossover_hz(p))
    return 180 + math.degrees(np.angle(gain))


def bandwidth_hz(p):
    """First frequency where the closed-loop response falls 3 dB below its low-frequency value N."""
    return _first_crossing(lambda f: abs(closed_loop(p, f)) / p.n, _grid(p), 1 / math.sqrt(2))


def closed_loop_poles(p):
    """Poles of 1 / (1 + G(z)); the loop is stable when every magnitude is below one."""
    transition, kick, c = _sampled(p)
    return np.linalg.eigvals(transition - np.outer(kick, c))


def phase_step(p, step_s, cycles, charge=None):
    """Phase error at each reference edge after the reference steps ahead by step_s at edge 0.

    Returns t_e[k] = t_fb[k] - t_ref[k] for k = 0 .. cycles - 1, so the first entry is step_s. charge gives the
    detector and pump's net charge per reference cycle against phase error; without it the charge is icp * t_e.
    """
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError(f"cycles = {cycles!r} must be a positive integer")
    if not math.isfinite(step_s):
        raise ValueError("step_s must be finite")
    transition, kick, c = _sampled(p)
    state = np.zeros(transition.shape[0])
    error = np.empty(int(cycles))
    for k in range(int(cycles)):
        error[k] = step_s - c @ state
        state = transition @ state + kick * pump_drive(p, error[k], charge)
    return error


def pump_drive(p, error_s, charge=None):
    """The error that drives the sampled kick: t_e itself, or, for a measured charge curve, the error that would
    give that charge at icp, since the kick is scaled for icp * t_e."""
    return error_s if charge is None else charge(error_s) / p.icp


def fit_loop_gain(p, response, step_s, charge=None):
    """Scale factor on the pump's charge that best fits a measured phase-step response (least squares over every
    edge given)."""
    response = np.asarray(response, dtype=float)
    if not math.isfinite(step_s) or step_s == 0:
        raise ValueError("step_s must be finite and non-zero")
    if response.ndim != 1 or response.size < 3 or not np.all(np.isfinite(response)):
        raise ValueError("a step response needs at least three finite phase errors")

    def residual(log_scale):
        scale = math.exp(log_scale[0])
        scaled = LoopParameters(p.icp * scale, p.r1, p.c1, p.c2, p.kvco, p.n, p.f_ref, p.vtoi_pole_hz)
        scaled_charge = None if charge is None else (lambda error: scale * charge(error))
        return (phase_step(scaled, step_s, response.size, scaled_charge) - response) / abs(step_s)

    found = optimize.least_squares(residual, x0=[0.0], bounds=([-3.0], [3.0]))
    return math.exp(found.x[0])
