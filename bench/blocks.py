"""Block measurements at one corner for the loop model: ring, detector and pump, filter and V-to-I."""

import json
import math
import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import numpy as np
from scipy import optimize

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(1, str(Path(__file__).resolve().parent))

import ring  # noqa: E402
from model.loop import LoopParameters  # noqa: E402
from sim import measure, spice  # noqa: E402
from sim.jobs import CORES, LATER, SOON, URGENT, WORKERS, Jobs  # noqa: E402,F401

F_REF = 100e6
PERIOD = 1 / F_REF
BANDS = tuple(range(8))
V_LOW, V_HIGH = 0.30, 0.80
RATIOS = tuple(range(24, 33, 2))
HOLD = 0.55

# detector and pump: phase errors (t_fb - t_ref) of the measured cycles, the first one repeated at the end
PUMP_BANDS = (0, 3, 7)
PUMP_ERRORS_PS = (200, 0, 5, -5, 10, -10, 20, -20, 30, -30, 50, -50, 100, -100, 200, -200, 300, -300)
PUMP_IDLE_CYCLES = 1
# A zero-error cycle after the first one, left out of the curve. The first cycle's 200 ps pulse leaves about 0.1 fC
# that the pump delivers in the next cycle, which at zero error read as a step of the curve (a false dead zone).
PUMP_RECOVERY_CYCLES = 1
PUMP_STEP = 10e-12
EDGE = 50e-12
GAIN_SPAN = 30e-12
SIDE_SPAN = (40e-12, 320e-12)
DEAD_SPAN = 50e-12
# a 40 uA pump gives this in half a picosecond; less counts as no charge
ZERO_CHARGE = 0.02e-15

# filter and V-to-I, small signal at VCTRL
AC_BAND = 3
AC_START, AC_STOP = 1e4, 1e9
POLE_FIT = (1e6, 20e6)


class BlockError(measure.MeasureError):
    pass


# ring

@dataclass
class RingBand:
    vctrl: np.ndarray
    frequency: np.ndarray
    vpg: np.ndarray

    def __post_init__(self):
        self.vctrl, self.frequency, self.vpg = (np.asarray(x, dtype=float) for x in (self.vctrl, self.frequency,
                                                                                     self.vpg))
        if self.vctrl.size < 3 or not (self.vctrl.shape == self.frequency.shape == self.vpg.shape):
            raise BlockError("a band needs at least three points of VCTRL, frequency and VPG")
        if not np.all(np.isfinite(self.frequency)) or np.any(np.diff(self.vctrl) <= 0):
            raise BlockError("band points must be finite with VCTRL increasing")
        if np.any(np.diff(self.frequency) <= 0):
            raise BlockError("the ring frequency must rise with VCTRL in every band")
        self.curve = np.polyfit(self.vctrl, self.frequency, 2)

    def frequency_at(self, vctrl):
        return np.polyval(self.curve, vctrl)

    def kvco_at(self, vctrl):
        return np.polyval(np.polyder(self.curve), vctrl)

    def relative_tuning(self, vctrl):
        return self.kvco_at(vctrl) / self.frequency_at(vctrl)

    def lock_vctrl(self, target):
        """VCTRL at which the band runs at target, or None outside 0.30 to 0.80 V."""
        if not self.frequency_at(V_LOW) <= target <= self.frequency_at(V_HIGH):
            return None
        return optimize.brentq(lambda v: self.frequency_at(v) - target, V_LOW, V_HIGH, xtol=1e-6)


def sequencer_band(ring_bands, target, vmid):
    """Binary search at VMID (faster than target steps down), then the nearer of that band and the next up."""
    band = 0
    for weight in (4, 2, 1):
        if ring_bands[band + weight].frequency_at(vmid) <= target:
            band += weight
    candidates = [k for k in (band, band + 1) if k in ring_bands]
    return min(candidates, key=lambda k: abs(ring_bands[k].frequency_at(vmid) - target))


def band_law(ring_bands, vmid):
    """Pump scale S(3) / S(band) with S = Kvco / f at VMID, which holds Icp Kvco / N over the bands."""
    tuning = {band: ring_bands[band].relative_tuning(vmid) for band in ring_bands}
    return {band: tuning[3] / tuning[band] for band in ring_bands}


def ring_job(band, vctrl):
    return ring.point_name(band, vctrl)


def ring_bands(*points):
    """RingBand of every band from ring.point() results, band after band, each band's VCTRL points in order."""
    count = len(ring.VCTRL)
    if len(points) != count * len(BANDS):
        raise BlockError(f"{len(points)} ring points for {len(BANDS)} bands of {count}")
    bands = {}
    for band in BANDS:
        row = points[band * count:(band + 1) * count]
        bands[band] = RingBand(ring.VCTRL, [p[0] for p in row], [p[2] for p in row])
    return bands


def add_ring_jobs(jobs, folder, urgency=URGENT):
    """The ring bench's points as jobs named by ring_job(), and 'ring' with every band."""
    names = ring.add_point_jobs(jobs, Path(folder) / "ring", ring.bias_lines(), urgency)
    return jobs.add("ring", ring_bands, needs=names, urgency=urgency)


def band_drift_pct(cold, hot, at_corner):
    """Drift of a band from -40 to 125 C in % of its frequency at the corner, positive where it runs faster cold."""
    try:
        values = np.array([cold, hot, at_corner], dtype=float)
    except (TypeError, ValueError) as error:
        raise BlockError(f"drift needs three frequencies, not {cold!r}, {hot!r}, {at_corner!r}") from error
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BlockError(f"drift needs three positive frequencies, not {cold!r}, {hot!r}, {at_corner!r}")
    return float(100 * (values[0] - values[1]) / values[2])


DRIFT_POINTS = (0, len(ring.VCTRL) // 2, len(ring.VCTRL) - 1)

# The temperature ratios move smoothly with the band's switched capacitance, so four bands are run and a quadratic
# in band gives the other four. On the tt points of all eight bands that fit stays within 0.15% of every ratio,
# about the scatter of the points themselves.
DRIFT_BANDS = (0, 2, 5, 7)
DRIFT_FIT_DEGREE = 2


def check_drift_points(ring_bands):
    for band in BANDS:
        for k in DRIFT_POINTS:
            if not math.isclose(ring_bands[band].vctrl[k], ring.VCTRL[k]):
                raise BlockError(f"band {band} holds no point at {ring.VCTRL[k]} V")


def drift_job(band, k, temp):
    return f"drift_b{band}_v{ring.VCTRL[k] * 1000:.0f}_t{temp}"


def drift_point(folder, band, k, temp, bias, lowest):
    """Frequency at one temperature end, as the ring bench's drift points run."""
    return ring.drift_point(folder, band, ring.VCTRL[k], temp, bias, lowest)[0]


def band_fit(measured):
    """Values at every band from a quadratic in band through {band: value} at DRIFT_BANDS, and the largest
    residual at those bands."""
    bands = np.array(sorted(measured), dtype=float)
    values = np.array([measured[band] for band in sorted(measured)], dtype=float)
    if bands.size <= DRIFT_FIT_DEGREE or not np.all(np.isfinite(values)):
        raise BlockError(f"a band fit needs {DRIFT_FIT_DEGREE + 1} finite values, not {values.tolist()}")
    curve = np.polyfit(bands, values, DRIFT_FIT_DEGREE)
    return np.polyval(curve, np.array(BANDS, dtype=float)), float(np.max(np.abs(np.polyval(curve, bands) - values)))


def drift_result(ring_bands, found):
    """vctrl, cold and hot (each band's frequency at -40 C and at 125 C over that at the corner, 8 rows, fitted over
    band from DRIFT_BANDS), drift (band_drift_pct of those, 8 rows) and fit_residual (largest ratio residual), from
    found: (band, k, temp) -> frequency."""
    check_drift_points(ring_bands)
    cold, hot = ring.TEMPERATURES
    result = {"vctrl": [ring.VCTRL[k] for k in DRIFT_POINTS], "cold": [], "hot": [], "drift": []}
    ratios, residual = {}, 0.0
    for end, temp in (("cold", cold), ("hot", hot)):
        columns = []
        for k in DRIFT_POINTS:
            fitted, worst = band_fit({band: found[band, k, temp] / ring_bands[band].frequency[k]
                                      for band in DRIFT_BANDS})
            columns.append(fitted)
            residual = max(residual, worst)
        ratios[end] = np.column_stack(columns)
    for band in BANDS:
        at_corner = [ring_bands[band].frequency[k] for k in DRIFT_POINTS]
        result["cold"].append([float(x) for x in ratios["cold"][band]])
        result["hot"].append([float(x) for x in ratios["hot"][band]])
        result["drift"].append([band_drift_pct(c * f, h * f, f) for c, h, f in
                                zip(ratios["cold"][band], ratios["hot"][band], at_corner)])
    result["fit_residual"] = residual
    return result


def add_drift_jobs(jobs, folder, urgency=LATER):
    """Ring points at both temperature ends, each after its band's lowest point at the corner, and 'drift'
    (drift_result) after 'ring'."""
    bias = ring.bias_lines()
    keys = [(band, k, temp) for band in DRIFT_BANDS for k in DRIFT_POINTS for temp in ring.TEMPERATURES]
    names = [jobs.add(drift_job(*key), partial(drift_point, Path(folder) / "drift", *key, bias),
                      needs=[ring_job(key[0], V_LOW)], urgency=urgency) for key in keys]
    return jobs.add("drift", lambda bands, *found: drift_result(bands, dict(zip(keys, found))),
                    needs=["ring", *names], urgency=urgency)


def measure_drift(folder, ring_bands):
    """The ring bench's points at both temperature ends with the corner's process and supplies, at the lowest,
    middle and highest of its control voltages in DRIFT_BANDS, fitted over the others (drift_result). The ends are
    measured too, because the top of a band drifts about twice as much as its middle."""
    check_drift_points(ring_bands)
    jobs = Jobs()
    jobs.add("ring", lambda: ring_bands)
    for band in DRIFT_BANDS:
        jobs.add(ring_job(band, V_LOW), partial(lambda frequency: (frequency,), ring_bands[band].frequency[0]))
    add_drift_jobs(jobs, folder)
    return jobs.run().result("drift")


# detector and pump

@dataclass
class PumpCurve:
    band: int
    phase_error: np.ndarray
    charge: np.ndarray
    vmid: float = math.nan

    def __post_init__(self):
        self.phase_error = np.asarray(self.phase_error, dtype=float)
        self.charge = np.asarray(self.charge, dtype=float)
        if self.phase_error.shape != self.charge.shape or self.phase_error.size < 6:
            raise BlockError("a pump curve needs equal arrays of at least six phase errors and charges")
        if not (np.all(np.isfinite(self.phase_error)) and np.all(np.isfinite(self.charge))):
            raise BlockError("a pump curve holds NaN or infinity")
        self.figures = pump_figures(self.phase_error, self.charge)

    @property
    def gain(self):
        return self.figures["gain"]


def _slope(x, y, keep, what):
    if np.count_nonzero(keep) < 2 or np.ptp(x[keep]) == 0:
        raise BlockError(f"too few distinct phase errors for the {what}")
    return np.polyfit(x[keep], y[keep], 1)


def zero_crossing(x, y):
    """Lock point of a sorted curve: where the net charge leaves negative values and where it turns positive,
    interpolated, and the midpoint of the two. They differ only where a dead zone gives no charge at all."""
    y = np.where(np.abs(y) < ZERO_CHARGE, 0.0, y)

    def crossing(left, right):
        found = np.nonzero(left(y[:-1]) & right(y[1:]))[0]
        if found.size == 0:
            raise BlockError("the pump curve never changes sign, so it has no lock point")
        k = found[0]
        return x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])

    leaves = crossing(lambda y: y < 0, lambda y: y >= 0)
    turns = crossing(lambda y: y <= 0, lambda y: y > 0)
    return float(0.5 * (leaves + turns))


def pump_figures(phase_error, charge):
    """Gain, offset, dead zone and UP/DN mismatch of a net-charge curve (phase error t_fb - t_ref in s, charge in C).

    The gain is the slope at the lock point, where the net charge is zero, since that is what the locked loop sees.
    The first cycle after enable is left out of the fits and compared with the same phase error later on, so a pump
    that wakes slowly shows.
    """
    order = np.argsort(phase_error[1:], kind="stable")
    x, y = phase_error[1:][order], charge[1:][order]

    if np.polyfit(x, y, 1)[0] <= 0:
        raise BlockError("the pump curve falls with phase error: UP and DN are swapped")
    offset = zero_crossing(x, y)
    distance = x - offset
    low, high = SIDE_SPAN
    up = _slope(x, y, (distance >= low) & (distance <= high), "UP side")[0]
    down = _slope(x, y, (distance <= -low) & (distance >= -high), "DN side")[0]
    if up <= 0 or down <= 0:
        raise BlockError(f"the pump curve falls with phase error (UP {up:.3g} A, DN {down:.3g} A): UP and DN swapped")
    current = 0.5 * (up + down)

    # at least the four nearest points, where the lock point sits off the sweep's fine steps
    nearest = np.sort(np.abs(distance))[min(3, distance.size - 1)]
    gain = _slope(x, y, np.abs(distance) <= max(GAIN_SPAN, nearest), "gain at the lock point")[0]

    # flat steps around the lock point, where the curve gives less than half the pump current
    near = np.abs(x - offset) <= DEAD_SPAN
    steps = np.diff(x)
    flat = (np.diff(y) < 0.5 * current * steps) & near[:-1] & near[1:] & (steps > 0)
    dead_zone = float(np.sum(steps[flat]))

    return {"gain": float(gain),
            "current": float(current),
            "offset": offset,
            "charge_at_zero": float(np.interp(0.0, x, y)),
            "dead_zone": dead_zone,
            "up_gain": float(up),
            "down_gain": float(down),
            "mismatch_pct": float(100 * (up - down) / current),
            "first_cycle_pct": first_cycle_pct(phase_error, charge)}


def first_cycle_pct(phase_error, charge):
    repeats = np.nonzero(np.abs(phase_error[1:] - phase_error[0]) < 2e-12)[0]
    if repeats.size == 0 or charge[repeats[-1] + 1] == 0:
        return math.nan
    return float(100 * charge[0] / charge[repeats[-1] + 1])


def cycle_charge(t, current, centres, period=PERIOD):
    """Net charge of current over one period around each centre, by the trapezoid rule on the solver's points."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.shape != current.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise BlockError("current waveform is not a single increasing time series")
    cumulative = np.r_[0.0, np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))]
    starts, stops = np.asarray(centres) - period / 2, np.asarray(centres) + period / 2
    if starts.min() < t[0] or stops.max() > t[-1]:
        raise BlockError("a charge window runs outside the simulated time")
    return np.interp(stops, t, cumulative) - np.interp(starts, t, cumulative)


def pump_schedule(errors_ps=PUMP_ERRORS_PS):
    """Feedback edges, reference edges and the enable time of the pump run, and which cycles are measured: idle
    cycles, the first error, recovery cycles at zero error, then one cycle per remaining error."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    recovery = min(PUMP_RECOVERY_CYCLES, errors_ps.size - 1)
    errors = 1e-12 * np.r_[np.zeros(PUMP_IDLE_CYCLES), errors_ps[:1], np.zeros(recovery), errors_ps[1:]]
    feedback = 2 * PERIOD + PERIOD * np.arange(errors.size)
    reference = feedback - errors
    enable = feedback[PUMP_IDLE_CYCLES] - PERIOD / 2
    measured = np.ones(errors.size, dtype=bool)
    measured[:PUMP_IDLE_CYCLES] = False
    measured[PUMP_IDLE_CYCLES + 1:PUMP_IDLE_CYCLES + 1 + recovery] = False
    return feedback, reference, enable, measured


def clock_pwl(rises, high=0.5 * PERIOD, edge=EDGE):
    points = ["0 0"]
    for rise in rises:
        points.append(f"{rise - edge / 2:.6e} 0 {rise + edge / 2:.6e} {{vdd}}")
        points.append(f"{rise + high - edge / 2:.6e} {{vdd}} {rise + high + edge / 2:.6e} 0")
    return " ".join(points)


def bias_lines(band, loaded):
    """Supplies, IREF into blq_bias with the outputs named in `loaded` tied to 40 kohm loads, and the band bits."""
    loads = {"ib_ring": "vdd25", "ib_ef": "vdd25", "ib_div": "vdd12"}
    lines = ["vdd12 vdd12 0 {vdd}", "vdd25 vdd25 0 {vdd_ring}", "iref vdd12 iref 10u",
             "xbias iref 0 vmid vlow vhigh ib_ring ib_ef ib_div ib_cp vdd12 vdd25 0 blq_bias"]
    lines += [f"rload_{output[3:]} {loads[output]} {output} 40k" for output in loaded]
    lines += [f"vb{k} b{k} 0 {{vdd*{(band >> k) & 1}}}" for k in range(3)]
    return "\n".join(lines)


def pump_deck(band, stop=None, output=None):
    feedback, reference, enable, _ = pump_schedule()
    stop = feedback[-1] + PERIOD / 2 + 1e-9 if stop is None else stop
    return f"""* detector and pump, band {band}: net charge per reference cycle against phase error
{spice.includes()}
{spice.kit_cells()}

{bias_lines(band, ("ib_ring", "ib_ef", "ib_div"))}
xcw_vmid vmid 0 cparasitic c=10f

ven en 0 pwl(0 0 {enable:.6e} 0 {enable + EDGE:.6e} {{vdd}})

* reference and feedback through kit drivers
vrefsrc refsrc 0 pwl({clock_pwl(reference)})
rrefsrc refsrc refin 100
xrefdrv ref refin vdd12 0 sg13g2_buf_2
xcw_ref ref 0 cparasitic c=10f
vfbsrc fbsrc 0 pwl({clock_pwl(feedback)})
rfbsrc fbsrc fbin 100
xfbdrv fb fbin vdd12 0 sg13g2_buf_2
xcw_fb fb 0 cparasitic c=10f

xpfd ref fb up upb dn dnb vdd12 0 blq_pfd
xcp up upb dn dnb b0 b1 b2 en ib_cp vctrl vdd12 0 blq_cp
xcw_up up 0 cparasitic c=5f
xcw_upb upb 0 cparasitic c=5f
xcw_dn dn 0 cparasitic c=5f
xcw_dnb dnb 0 cparasitic c=5f

* The pump output is held near VMID, and the source's current is the pump's. The series resistor (a few mV at
* full current) keeps the solver from stalling on the ideal source at clock breakpoints.
rhold vctrl held 100
vhold held 0 {HOLD}

.option method=trap
.control
set num_threads=1
tran {PUMP_STEP:.3e} {stop:.6e} 0 {PUMP_STEP:.3e}
set wr_singlescale
set wr_vecnames
wrdata {output or f"pump_b{band}.dat"} v(ref) v(fb) i(vhold) v(vmid)
.endc
.end
"""


def measure_pump(folder, band, vdd):
    name = f"pump_b{band}"
    spice.run(pump_deck(band), folder, name, outputs=[f"{name}.dat"], shared=True)
    data = spice.table(folder / f"{name}.dat")
    # ngspice may write a breakpoint twice at the same time
    kept = np.r_[True, np.diff(data["time"]) > 0]
    data = {key: values[kept] for key, values in data.items()}
    t = data["time"]
    reference = measure.crossings(t, data["v(ref)"], vdd / 2)
    feedback = measure.crossings(t, data["v(fb)"], vdd / 2)
    scheduled, _, enable, measured = pump_schedule()
    if reference.size != scheduled.size or feedback.size != scheduled.size:
        raise measure.MeasureError(f"{name}: {reference.size} reference and {feedback.size} feedback edges, "
                                   f"{scheduled.size} driven")
    # ngspice's i(vhold) is positive into the source, which is the pump's current into VCTRL
    charge = cycle_charge(t, data["i(vhold)"], feedback[measured])
    error = (feedback - reference)[measured]
    vmid = float(np.interp(enable, t, data["v(vmid)"]))
    return PumpCurve(band, error, charge, vmid)


def measure_vmid(folder, band, vdd):
    """VMID as measure_pump() reads it, from the same deck stopped just after the pump's enable. The run is
    identical up to there, so the value is the same at a tenth of the run."""
    name = f"vmid_b{band}"
    _, _, enable, _ = pump_schedule()
    spice.run(pump_deck(band, enable + 2 * EDGE, f"{name}.dat"), folder, name, outputs=[f"{name}.dat"])
    data = spice.table(folder / f"{name}.dat")
    if data["time"][-1] < enable:
        raise BlockError(f"{name}: the run ends before the pump's enable")
    return float(np.interp(enable, data["time"], data["v(vmid)"]))


# filter and V-to-I

def admittance(f, r1, c1, c2):
    s = 2j * np.pi * np.asarray(f)
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def fit_filter(f, y):
    """R1, C1 and C2 from the admittance at VCTRL, fitted in relative terms over the whole sweep."""
    f, y = np.asarray(f, dtype=float), np.asarray(y, dtype=complex)
    if f.size < 10 or f.shape != y.shape or not np.all(np.isfinite(y)):
        raise BlockError("the admittance sweep needs at least ten finite points")
    if np.any(y.imag <= 0):
        raise BlockError("the admittance at VCTRL is not capacitive over the sweep")
    c_low = y[0].imag / (2 * np.pi * f[0])
    c_high = y[-1].imag / (2 * np.pi * f[-1])
    corner = f[np.argmax(y.real / y.imag)]
    guess = np.log([1 / (2 * np.pi * corner * max(c_low - c_high, c_high)), max(c_low - c_high, c_high), c_high])

    def residual(log_values):
        model = admittance(f, *np.exp(log_values))
        relative = (model - y) / np.abs(y)
        return np.r_[relative.real, relative.imag]

    found = optimize.least_squares(residual, guess, x_scale=1.0)
    r1, c1, c2 = np.exp(found.x)
    return r1, c1, c2, float(np.max(np.abs(residual(found.x))))


def fit_pole(f, h, span=POLE_FIT):
    """Single pole with the phase lag of a response, fitted over the span given.

    The replica loop's response is flat in magnitude to beyond 50 MHz and peaks above, so only its phase, which is
    what costs margin, is fitted. The residual is the largest phase error of the fit in degrees.
    """
    f, h = np.asarray(f, dtype=float), np.asarray(h, dtype=complex)
    keep = (f >= span[0]) & (f <= span[1])
    if np.count_nonzero(keep) < 5 or not np.all(np.isfinite(h)) or h[0] == 0:
        raise BlockError("the V-to-I response needs at least five finite points in the fitting span")
    lag = -np.unwrap(np.angle(h / h[0]))[keep]
    if np.any(lag[-3:] <= 0):
        raise BlockError("the V-to-I response shows no phase lag at the top of the span")

    def residual(log_pole):
        return np.arctan(f[keep] / math.exp(log_pole[0])) - lag

    found = optimize.least_squares(residual, [math.log(10 * span[1])], bounds=([math.log(1e5)], [math.log(1e11)]))
    return math.exp(found.x[0]), float(np.degrees(np.max(np.abs(residual(found.x)))))


def small_signal_deck(band=AC_BAND):
    return f"""* VCTRL small signal: admittance with every load of the macro, and the V-to-I response
{spice.includes("blq_ring")}
{spice.kit_cells()}

{bias_lines(band, ("ib_ef", "ib_div"))}

* loop closed and idle: preset off, pump enabled with neither UP nor DN
vpre pre 0 0
vpreb preb 0 {{vdd}}
ven en 0 {{vdd}}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}

vctrl vctrl 0 {HOLD} ac 1
xlpf vctrl vmid vlow vhigh pre preb 0 0 vdd12 0 blq_lpf
xcp up upb dn dnb b0 b1 b2 en ib_cp vctrl vdd12 0 blq_cp
xring vctrl b0 b1 b2 outp outn ib_ring vdd12 vdd25 0 blq_ring
xcw_vctrl vctrl 0 cparasitic c=10f
xcw_outp outp 0 cparasitic c=10f
xcw_outn outn 0 cparasitic c=10f

.nodeset v(xring.vpg)=1.0 v(xring.vbt)=1.1
.control
set num_threads=1
ac dec 40 {AC_START:g} {AC_STOP:g}
set wr_singlescale
set wr_vecnames
wrdata small_signal.dat i(vctrl) v(xring.vpg)
.endc
.end
"""


def read_complex(path):
    """Real and imaginary columns of a complex wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no data file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    # wrdata writes each complex vector as two columns, each under the vector's name
    vectors = names[1::2]
    if len(names) < 3 or data.shape[1] != len(names) or names[2::2] != vectors:
        raise spice.SimulationError(f"{path}: columns {names} are not a scale and complex vectors")
    columns = {"frequency": data[:, 0]}
    for index, name in enumerate(vectors):
        columns[name.lower()] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return columns


def measure_small_signal(folder):
    spice.run(small_signal_deck(), folder, "small_signal", outputs=["small_signal.dat"])
    data = read_complex(folder / "small_signal.dat")
    f = data["frequency"].real
    # the source's current flows into its positive terminal, so the network draws -i(vctrl)
    r1, c1, c2, filter_residual = fit_filter(f, -data["i(vctrl)"])
    pole, pole_residual = fit_pole(f, data["v(xring.vpg)"])
    return {"r1": r1, "c1": c1, "c2": c2, "filter_residual": filter_residual,
            "vtoi_pole_hz": pole, "vtoi_residual": pole_residual, "vtoi_gain": float(data["v(xring.vpg)"][0].real)}


# record and lock points

@dataclass
class Blocks:
    """What the block jobs (add_block_jobs) found at one corner, as the loop, noise and start-up models read it.

    | Field | Contents |
    |---|---|
    | corner, vdd, vdd_ring | corner name and supplies (V) |
    | vmid | preset voltage VMID from blq_bias (V) |
    | ring | band -> RingBand: vctrl, frequency (Hz) and mean vpg (V) at the ring bench's five VCTRL points |
    | pump | band -> PumpCurve: phase_error (s, t_fb - t_ref) and net charge into VCTRL per cycle (C) |
    | icp | band -> pump gain (A = C/s), measured in bands 0, 3 and 7 and by the band law in between |
    | r1, c1, c2 | filter fitted to the admittance at VCTRL with every load of the macro (ohm, F) |
    | vtoi_pole_hz, vtoi_gain | phase lag and DC gain of VPG against VCTRL |

    loop_for(band, n) gives the model's LoopParameters at that band's lock point for n x f_ref.
    """

    corner: str
    vdd: float
    vdd_ring: float
    vmid: float
    ring: dict
    pump: dict
    icp: dict
    r1: float
    c1: float
    c2: float
    vtoi_pole_hz: float
    vtoi_gain: float
    fits: dict = field(default_factory=dict)

    def lock_point(self, band, n):
        """VCTRL and Kvco where band runs at n x f_ref, or None when the band can't reach it."""
        vctrl = self.ring[band].lock_vctrl(n * F_REF)
        if vctrl is None:
            return None
        return vctrl, float(self.ring[band].kvco_at(vctrl))

    def loop_for(self, band, n):
        """Model parameters at the lock point. A band that can't reach n x f_ref is taken at its nearer end."""
        point = self.lock_point(band, n)
        if point is None:
            end = V_LOW if n * F_REF < self.ring[band].frequency_at(V_LOW) else V_HIGH
            point = end, float(self.ring[band].kvco_at(end))
        return LoopParameters(icp=self.icp[band], r1=self.r1, c1=self.c1, c2=self.c2, kvco=point[1], n=n,
                              f_ref=F_REF, vtoi_pole_hz=self.vtoi_pole_hz)

    def charge_curve(self, band):
        """Net charge per reference cycle against phase error at a band: the measured curve of the nearest measured
        band, scaled to the band's gain, and straight beyond its ends."""
        if not self.pump:
            raise BlockError("no pump curve was measured")
        nearest = min(self.pump, key=lambda measured: abs(measured - band))
        return scaled_charge_curve(self.pump[nearest], self.icp[band])

    def lock_points(self):
        """Every (band, N) that locks within 0.30 to 0.80 V, and the band that the sequencer picks for each N."""
        reachable = [(band, n) for n in RATIOS for band in BANDS if self.lock_point(band, n) is not None]
        chosen = {n: sequencer_band(self.ring, n * F_REF, self.vmid) for n in RATIOS}
        return reachable, chosen


def scaled_charge_curve(curve, gain):
    """A PumpCurve's net charge per cycle against phase error, scaled from its own gain to gain, and straight beyond
    its ends."""
    order = np.argsort(curve.phase_error)
    error = curve.phase_error[order]
    charge = curve.charge[order] * gain / curve.gain
    low_slope = (charge[1] - charge[0]) / (error[1] - error[0])
    high_slope = (charge[-1] - charge[-2]) / (error[-1] - error[-2])

    def at(phase_error):
        if phase_error < error[0]:
            return float(charge[0] + (phase_error - error[0]) * low_slope)
        if phase_error > error[-1]:
            return float(charge[-1] + (phase_error - error[-1]) * high_slope)
        return float(np.interp(phase_error, error, charge))

    return at


def measured_charge_curve(curve):
    return scaled_charge_curve(curve, curve.gain)


def centred_charge_curve(curve):
    """The measured curve against the error from its own lock point, where the net charge is zero, as the settled
    error of a loop run is."""
    measured = measured_charge_curve(curve)
    offset = curve.figures["offset"]
    return lambda phase_error: measured(phase_error + offset)


def write_ring_table(blocks, path):
    """The ring table in the ring bench's own columns (band, vctrl, frequency)."""
    with open(path, "w") as handle:
        handle.write("band,vctrl,frequency\n")
        for band in BANDS:
            for vctrl, frequency in zip(blocks.ring[band].vctrl, blocks.ring[band].frequency):
                handle.write(f"{band},{vctrl:.3f},{frequency:.6e}\n")


def pump_gains(curves, law):
    """Gain in every band: measured where a curve exists, and in between the band law times the measured bands'
    departure from it, interpolated over the band code. A pump without the law then keeps its flat gain."""
    if 3 not in curves:
        raise BlockError("band 3's pump curve is needed to scale the others")
    measured = sorted(curves)
    departure = [curves[band].gain / (curves[3].gain * law[band]) for band in measured]
    gains = {}
    for band in BANDS:
        if band in curves:
            gains[band] = curves[band].gain
        else:
            gains[band] = curves[3].gain * law[band] * float(np.interp(band, measured, departure))
    return gains


def save_blocks(blocks, path):
    """Blocks as JSON, so that a model can be rerun on a corner's measurements without simulating."""
    record = {"corner": blocks.corner, "vdd": blocks.vdd, "vdd_ring": blocks.vdd_ring, "vmid": blocks.vmid,
              "r1": blocks.r1, "c1": blocks.c1, "c2": blocks.c2, "vtoi_pole_hz": blocks.vtoi_pole_hz,
              "vtoi_gain": blocks.vtoi_gain,
              "ring": {band: {"vctrl": list(r.vctrl), "frequency": list(r.frequency), "vpg": list(r.vpg)}
                       for band, r in blocks.ring.items()},
              "pump": {band: {"phase_error": list(c.phase_error), "charge": list(c.charge), "vmid": c.vmid}
                       for band, c in blocks.pump.items()},
              "fits": {"filter_residual": blocks.fits["filter_residual"],
                       "vtoi_residual": blocks.fits["vtoi_residual"]}}
    Path(path).write_text(json.dumps(record, indent=1))


def load_blocks(path):
    record = json.loads(Path(path).read_text())
    ring_bands = {int(band): RingBand(**values) for band, values in record.pop("ring").items()}
    curves = {int(band): PumpCurve(int(band), **values) for band, values in record.pop("pump").items()}
    fits = record.pop("fits")
    fits["band_law"] = band_law(ring_bands, record["vmid"])
    return Blocks(ring=ring_bands, pump=curves, icp=pump_gains(curves, fits["band_law"]), fits=fits, **record)


def add_block_jobs(jobs, folder, corner, vdd, vdd_ring):
    """Jobs of the block measurements: 'pump_b3' first, since VMID comes from it, the ring points and 'ring', the
    other pumps and the small signal, and 'blocks' (a Blocks) after all of them."""
    folder = Path(folder)
    bands = sorted(PUMP_BANDS, key=lambda band: band != 3)
    pumps = [jobs.add(f"pump_b{band}", partial(measure_pump, folder / f"pump_b{band}", band, vdd),
                      urgency=URGENT if band == 3 else SOON) for band in bands]
    add_ring_jobs(jobs, folder)
    jobs.add("small_signal", partial(measure_small_signal, folder / "small_signal"), urgency=SOON)

    def gather(found_bands, small, *curves):
        return blocks_from(corner, vdd, vdd_ring, found_bands, dict(zip(bands, curves)), small)

    return jobs.add("blocks", gather, needs=["ring", "small_signal", *pumps], urgency=SOON)


def blocks_from(corner, vdd, vdd_ring, ring_bands, curves, small):
    """Blocks from the ring bands, the pump curves (band -> PumpCurve) and measure_small_signal()'s result."""
    vmid = curves[3].vmid
    law = band_law(ring_bands, vmid)
    return Blocks(corner=corner, vdd=vdd, vdd_ring=vdd_ring, vmid=vmid, ring=ring_bands, pump=curves,
                  icp=pump_gains(curves, law), r1=small["r1"], c1=small["c1"], c2=small["c2"],
                  vtoi_pole_hz=small["vtoi_pole_hz"], vtoi_gain=small["vtoi_gain"],
                  fits={"filter_residual": small["filter_residual"], "vtoi_residual": small["vtoi_residual"],
                        "band_law": law})


def pump_curve_figures(curve):
    """Printed figures of one pump curve (name, value)."""
    figures = curve.figures
    return [("gain_ua", 1e6 * figures["gain"]),
            ("current_ua", 1e6 * figures["current"]),
            ("up_gain_ua", 1e6 * figures["up_gain"]),
            ("down_gain_ua", 1e6 * figures["down_gain"]),
            ("offset_ps", 1e12 * figures["offset"]),
            ("charge_at_zero_fc", 1e15 * figures["charge_at_zero"]),
            ("dead_zone_ps", 1e12 * figures["dead_zone"]),
            ("mismatch_pct", figures["mismatch_pct"]),
            ("first_cycle_pct", figures["first_cycle_pct"])]


def block_figures(blocks):
    """Printed figures of the block measurements (name, value)."""
    lines = [("vmid_v", blocks.vmid), ("r1_kohm", blocks.r1 / 1e3), ("c1_pf", blocks.c1 * 1e12),
             ("c2_pf", blocks.c2 * 1e12), ("filter_fit_pct", 100 * blocks.fits["filter_residual"]),
             ("vtoi_pole_mhz", blocks.vtoi_pole_hz / 1e6), ("vtoi_gain", blocks.vtoi_gain),
             ("vtoi_fit_deg", blocks.fits["vtoi_residual"]),
             ("vtoi_gain_ring", float(np.polyfit(blocks.ring[AC_BAND].vctrl, blocks.ring[AC_BAND].vpg, 1)[0])),
             ("ring_mhz_per_vpg", float(np.polyfit(blocks.ring[AC_BAND].vpg, blocks.ring[AC_BAND].frequency, 1)[0]) / 1e6)]
    for band, curve in sorted(blocks.pump.items()):
        lines += [(f"cp_b{band}_{name}", value) for name, value in pump_curve_figures(curve)]
    lines.append(("cp_dead_zone_max_ps", 1e12 * max(c.figures["dead_zone"] for c in blocks.pump.values())))
    lines.append(("cp_mismatch_max_pct", max(abs(c.figures["mismatch_pct"]) for c in blocks.pump.values())))
    for band in BANDS:
        lines += [(f"kvco_b{band}_ghz_v", blocks.ring[band].kvco_at(blocks.vmid) / 1e9),
                  (f"band_law_b{band}", blocks.fits["band_law"][band])]
    return lines
