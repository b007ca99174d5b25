"""Start-up of the loop from power-up to lock, with the sequencer's own constants."""

import bisect
import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "rtl" / "blq_params.svh"

REQUIRED = ("BIAS_CYCLES", "SETTLE_CYCLES", "END_SETTLE_CYCLES", "WINDOW_CYCLES", "READ_CYCLES", "CLOSE_CYCLES",
            "LOCK_WINDOWS", "LOCK_TIMEOUT_WINDOWS", "COUNT_FLOOR", "COUNT_MAX", "END_MARGIN", "REF_TOGGLE_BIT",
            "WATCHDOG_CYCLES",
            *(f"BAND_{end}_{n_sel}" for n_sel in range(5) for end in ("MIN", "MAX")))

N_SELS = range(5)
BANDS = range(8)
SETTLED_PS = 50.0
DWELL_STEPS = 16


class StartupError(ValueError):
    pass


def read_parameters(path=PARAMETERS):
    """Every `localparam int NAME = value;` line of the RTL's parameter file; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"no parameter file {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        match = re.fullmatch(r"localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*(\d+)\s*;", text)
        if not match:
            raise StartupError(f"{path}:{number}: not a constant line: {text!r}")
        name, value = match.group(1), int(match.group(2))
        if name in found:
            raise StartupError(f"{path}:{number}: {name} given twice")
        found[name] = value
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise StartupError(f"{path}: no {', '.join(missing)}")
    for n_sel in N_SELS:
        low, high = found[f"BAND_MIN_{n_sel}"], found[f"BAND_MAX_{n_sel}"]
        if not 0 <= low <= high <= 7:
            raise StartupError(f"{path}: band window {low} to {high} for n_sel {n_sel}")
    return found


def n_total(n_sel):
    return 2 * (12 + n_sel)


def interpolate(x, points, values):
    """np.interp at one point, in plain floats and with the same arithmetic, so the answers agree to the bit."""
    if x < points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    j = bisect.bisect_right(points, x) - 1
    if points[j] == x:
        return values[j]
    slope = (values[j + 1] - values[j]) / (points[j + 1] - points[j])
    return slope * (x - points[j]) + values[j]


def clip(value, low, high):
    return low if value < low else high if value > high else value


# ring

@dataclass
class RingTable:
    """Ring frequency of each band at a few control voltages, as the ring bench writes it."""

    vctrl: np.ndarray
    frequency: np.ndarray

    def __post_init__(self):
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        self.frequency = np.asarray(self.frequency, dtype=float)
        if self.vctrl.ndim != 1 or self.vctrl.size < 2 or np.any(np.diff(self.vctrl) <= 0):
            raise StartupError("ring table control voltages must rise")
        if self.frequency.shape != (len(BANDS), self.vctrl.size):
            raise StartupError(f"ring table holds {self.frequency.shape}, not 8 bands by {self.vctrl.size} points")
        if not np.all(np.isfinite(self.frequency)) or np.any(self.frequency <= 0):
            raise StartupError("ring table frequencies must be positive")
        if np.any(np.diff(self.frequency, axis=1) <= 0):
            raise StartupError("ring frequency must rise with VCTRL in every band")

        # plain lists for the event loop, where numpy's per-call cost dominates
        self.points = self.vctrl.tolist()
        self.rows = self.frequency.tolist()

    @classmethod
    def from_csv(cls, path):
        path = Path(path)
        if not path.is_file():
            raise StartupError(f"no ring table {path}")
        rows = {}
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["band", "vctrl", "frequency"]:
                raise StartupError(f"{path}: columns {reader.fieldnames}, not band, vctrl, frequency")
            for row in reader:
                try:
                    band, vctrl, frequency = int(row["band"]), float(row["vctrl"]), float(row["frequency"])
                except (TypeError, ValueError) as error:
                    raise StartupError(f"{path}: unreadable row {row}") from error
                rows.setdefault(band, []).append((vctrl, frequency))
        if sorted(rows) != list(BANDS):
            raise StartupError(f"{path}: bands {sorted(rows)}")
        vctrl = [v for v, _ in sorted(rows[0])]
        table = []
        for band in BANDS:
            points = sorted(rows[band])
            if [v for v, _ in points] != vctrl:
                raise StartupError(f"{path}: band {band} has other control voltages")
            table.append([f for _, f in points])
        return cls(np.array(vctrl), np.array(table))

    def scaled(self, factor):
        return RingTable(self.vctrl, self.frequency * factor)

    def f(self, band, vctrl):
        """Frequency at VCTRL; beyond the table the ring holds its end value, as the V-to-I does."""
        return float(interpolate(vctrl, self.points, self.rows[band]))

    def f_mid(self, band):
        return self.f(band, 0.55)

    def kvco(self, band, vctrl=0.55):
        step = 0.05
        return (self.f(band, vctrl + step) - self.f(band, vctrl - step)) / (2 * step)

    def reach(self, band):
        return self.frequency[band, 0], self.frequency[band, -1]


# loop

@dataclass
class LoopValues:
    """Pump, filter and preset. The pump scales with the band as f_c(band) / Kvco(band), normalised to band 3."""

    icp: float = 55e-6
    r1: float = 10e3
    c1: float = 20e-12
    c2: float = 0.65e-12
    # tap and gate against C1, the slowest of the preset bench's corners (ss_hot)
    r_preset: float = 1.9e3
    vmid: float = 0.55
    v_low: float = 0.30
    v_high: float = 0.80
    band_law: bool = True

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "c2", "r_preset", "vmid", "v_low", "v_high"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise StartupError(f"loop value {name} = {value!r} must be a positive number")


def pump_current(loop, ring, band):
    if not loop.band_law:
        return loop.icp
    law = ring.f_mid(band) / ring.kvco(band)
    return loop.icp * law / (ring.f_mid(3) / ring.kvco(3))


def dot(row, pair):
    return row[0] * pair[0] + row[1] * pair[1]


def mode_step(value, dt, start, drive):
    growth = math.exp(value * dt)
    # with the preset switch open one eigenvalue is zero, or within rounding of it
    integral = dt if abs(value) * dt < 1e-9 else (growth - 1) / value
    return growth * start + integral * drive


class Filter:
    """R1 and C1 from VCTRL to ground beside C2, with the preset switch on C1's own node. Solved exactly between
    events with the pump current and the switch held."""

    def __init__(self, loop):
        self.loop = loop
        self._modes = {}

    def _mode(self, conductance):
        """Eigenvalues, the matrix of eigenvectors and its inverse, as lists of floats."""
        if conductance not in self._modes:
            r1, c1, c2 = self.loop.r1, self.loop.c1, self.loop.c2
            a = np.array([[-1 / (r1 * c2), 1 / (r1 * c2)],
                          [1 / (r1 * c1), -1 / (r1 * c1) - conductance / c1]])
            values, vectors = np.linalg.eig(a)
            self._modes[conductance] = (values.real.tolist(), vectors.real.tolist(),
                                        np.linalg.inv(vectors.real).tolist())
        return self._modes[conductance]

    def step(self, state, dt, current, conductance, level):
        """(VCTRL, C1 node) after dt, one mode at a time: x = V (e^(L dt) V^-1 x0 + (e^(L dt) - 1) / L V^-1 u)."""
        (value_a, value_b), vectors, (inverse_a, inverse_b) = self._mode(conductance)
        drive = (current / self.loop.c2, conductance * level / self.loop.c1)
        mode_a = mode_step(value_a, dt, dot(inverse_a, state), dot(inverse_a, drive))
        mode_b = mode_step(value_b, dt, dot(inverse_b, state), dot(inverse_b, drive))
        modes = (mode_a, mode_b)
        return dot(vectors[0], modes), dot(vectors[1], modes)


@dataclass
class Plant:
    """Ring, divide-by-2, TSPC, detector, pump and filter, driven by the logic's outputs.

    Times are in seconds. The detector is a tri-state one with an instant reset. Above divider_max_hz the
    divide-by-2 either stops ("stop") or divides by 3 ("erratic"). feedback_rate scales the FB edges of a working
    divider chain, so 2 stands for a TSPC that skips to half its ratio. drift scales the ring's frequency, by one
    factor, one for each band, or one for each band at each of the table's control voltages. RCK, the ring through
    the divide-by-2 and the ratio prescaler, toggles every RATIO_CYCLES / 2 ring cycles and never passes the TSPC.
    """

    ring: RingTable
    loop: LoopValues = field(default_factory=LoopValues)
    n_sel: int = 4
    divider_max_hz: float = 4.5e9
    divider_above: str = "stop"
    feedback_rate: float = 1.0
    jitter_s: float = 2e-12
    seed: int = 1
    max_step_s: float = 1e-9

    def __post_init__(self):
        if self.divider_above not in ("stop", "erratic"):
            raise StartupError(f"divider_above = {self.divider_above!r}")
        if not isinstance(self.feedback_rate, (int, float)) or not 0 < self.feedback_rate < math.inf:
            raise StartupError(f"feedback_rate = {self.feedback_rate!r}")
        self.random = np.random.default_rng(self.seed)
        self.filter = Filter(self.loop)
        self._pump = [pump_current(self.loop, self.ring, band) for band in BANDS]
        self.t = 0.0
        self.state = (self.loop.vmid, self.loop.vmid)
        self.cycles = float(self.random.uniform(0, 1))
        self.fb = 0
        self.up = self.dn = False
        self.band = 4
        self.pump_enable = False
        self.preset = True
        self.preset_level = self.loop.vmid
        self.powered = True
        self.fb_dead = False
        self.ratio_cycles = 0.0
        self.rck = 0
        self.drift = 1.0
        self._jitter = 0.0  # ring cycles by which the next FB rising edge is late

    @property
    def vctrl(self):
        return float(self.state[0])

    def ring_hz(self, vctrl=None):
        if not self.powered:
            return 0.0
        vctrl = self.state[0] if vctrl is None else vctrl
        return self.scale(vctrl) * self.ring.f(self.band, vctrl)

    def scale(self, vctrl):
        drift = self.drift
        if isinstance(drift, float) or np.ndim(drift) == 0:
            return drift
        factors = drift[self.band]
        if isinstance(factors, float) or np.ndim(factors) == 0:
            return factors
        return float(interpolate(vctrl, self.ring.points, np.asarray(factors, dtype=float).tolist()))

    def _halved_rate(self, frequency):
        """Ring cycles a second as the divide-by-2 passes them on, two for each of its output cycles."""
        if frequency <= 0:
            return 0.0
        if frequency > self.divider_max_hz:
            return 0.0 if self.divider_above == "stop" else frequency * 2 / 3
        return frequency

    def _divider_rate(self, frequency):
        """Ring cycles a second that reach the feedback divider; an FB half period is 12 + n_sel of them."""
        if self.fb_dead:
            return 0.0
        return self._halved_rate(frequency) * self.feedback_rate

    def set_controls(self, band=None, n_sel=None, pump_enable=None, preset=None, preset_level=None, powered=None):
        for name, value in (("band", band), ("n_sel", n_sel), ("pump_enable", pump_enable), ("preset", preset),
                            ("preset_level", preset_level), ("powered", powered)):
            if value is not None:
                setattr(self, name, value)

    def advance(self, t):
        if self.t >= t - 1e-15:
            return
        current = self._pump[self.band] * (int(self.up) - int(self.dn))
        current = current if self.pump_enable else 0.0
        conductance = 1 / self.loop.r_preset if self.preset else 0.0
        halved_start = self._halved_rate(self.ring_hz())
        while self.t < t - 1e-15:
            dt = min(t - self.t, self.max_step_s)
            state = self.filter.step(self.state, dt, current, conductance, self.preset_level)
            self.state = (clip(state[0], 0.0, 1.2), clip(state[1], 0.0, 1.2))
            halved_end = self._halved_rate(self.ring_hz())
            halved = 0.5 * (halved_start + halved_end) * dt
            self.cycles += 0.0 if self.fb_dead else halved * self.feedback_rate
            self.ratio_cycles += halved
            self.t += dt
            halved_start = halved_end

    def half_period_cycles(self):
        return 12 + self.n_sel

    def _threshold(self):
        # Rising edges carry the jitter and falling edges return to the grid, so the jitter does not accumulate.
        return self.half_period_cycles() + (self._jitter if self.fb == 0 else -self._jitter)

    def next_toggle(self):
        """Time of the next FB edge if the ring keeps its present frequency."""
        rate = self._divider_rate(self.ring_hz())
        if rate <= 0:
            return math.inf
        return self.t + max(self._threshold() - self.cycles, 0.0) / rate

    def toggle(self):
        """FB changes level; a rising edge goes to the detector."""
        self.cycles -= self._threshold()
        self.fb ^= 1
        if self.fb:
            if self.up:
                self.up = False
            else:
                self.dn = True
        elif self.jitter_s > 0:
            self._jitter = float(self.random.normal(0, self.jitter_s)) * self.ring_hz()
        return self.fb

    def next_ratio_toggle(self, ratio_cycles):
        """Time of the next RCK edge if the ring keeps its present frequency; RCK toggles every ratio_cycles / 2."""
        rate = self._halved_rate(self.ring_hz())
        if rate <= 0:
            return math.inf
        return self.t + max(ratio_cycles / 2 - self.ratio_cycles, 0.0) / rate

    def ratio_toggle(self, ratio_cycles):
        self.ratio_cycles -= ratio_cycles / 2
        self.rck ^= 1
        return self.rck

    def ref_rise(self):
        if self.dn:
            self.dn = False
        else:
            self.up = True


# search rule, as the sequencer applies it

def probe_valid(count, counted_below, count_below, count_above, last_step, params):
    if count < params["COUNT_FLOOR"]:
        return False
    if last_step:
        return count < count_above
    return not counted_below or count > count_below


def choose_band(lower, counted, count_below, count_above, params):
    target = params["WINDOW_CYCLES"]
    if not counted:
        return 0
    if lower == 7:
        return 7
    return lower + 1 if count_above - target < target - count_below else lower


def end_out_of_reach(band, count, count_at_vmid, params):
    """An end band fails unless it counts END_MARGIN past the target at the end of its control range."""
    target, floor, margin = params["WINDOW_CYCLES"], params["COUNT_FLOOR"], params["END_MARGIN"]
    if band == 0:
        return count < floor or count > target - margin
    return floor <= count and count > count_at_vmid and count < target + margin


def ratio_wrong(count, n_sel, params):
    """The prescaled ring's count in an exact window lies more than RATIO_MARGIN from its share."""
    share = params["WINDOW_CYCLES"] * n_total(n_sel) // params["RATIO_CYCLES"]
    return abs(count - share) > params["RATIO_MARGIN"]


def band_window(params, n_sel):
    return params[f"BAND_MIN_{n_sel}"], params[f"BAND_MAX_{n_sel}"]


# start-up run

@dataclass
class Startup:
    lock_us: float = math.nan
    settled_us: float = math.nan
    band: int = -1
    end_check: bool = False
    cal_fail: bool = False
    probes: list = field(default_factory=list)
    phase_error_ps: list = field(default_factory=list)

    @property
    def lock_time_us(self):
        return max(self.lock_us, self.settled_us)


class Sequence:
    """The sequencer's steps in REF_CLK cycles around a Plant, with edges taken in time order."""

    # reset release (two REF_CLK flops), run crossing (two) and the first state change
    START_CYCLES = 5
    # LOCK crosses to PCLK through two flops and one register; PCLK taken as 50 MHz
    LOCK_CROSSING_S = 3 / 50e6

    def __init__(self, plant, params, f_ref=100e6):
        self.plant = plant
        self.params = params
        self.period = 1 / f_ref
        self.edge = 0            # index of the next REF_CLK rising edge
        self.window_open = False
        self.window_count = 0
        self.last_ref_rise = None
        self.errors = []         # (time, t_fb - t_ref) at each FB rising edge
        self.fb_rises = 0        # FB rising edges since the last falling REF_CLK edge
        self.slips = 0           # falling REF_CLK edges that followed no FB rising edge or more than one

    def _fb_edge(self, t):
        plant = self.plant
        plant.advance(t)
        if plant.toggle():
            self.fb_rises += 1
            if self.window_open:
                self.window_count += 1
            if self.last_ref_rise is not None:
                error = t - self.last_ref_rise
                if error > self.period / 2:
                    error -= self.period
                self.errors.append((t, error))

    def cycles(self, count, at_fall=None):
        """Run count REF_CLK periods from the next rising edge; at_fall(k) runs at the falling edge of period k."""
        plant = self.plant
        for k in range(count):
            rise = self.edge * self.period
            fall = rise + self.period / 2
            for moment, action in ((rise, "rise"), (fall, "fall")):
                toggle_at = plant.next_toggle()
                while toggle_at <= moment:
                    self._fb_edge(toggle_at)
                    toggle_at = plant.next_toggle()
                plant.advance(moment)
                if action == "rise":
                    plant.ref_rise()
                    self.last_ref_rise = moment
                    continue
                if self.fb_rises != 1:
                    self.slips += 1
                self.fb_rises = 0
                if at_fall is not None:
                    at_fall(k)
            self.edge += 1

    def now(self):
        return self.edge * self.period

    def count_window(self):
        """Count FB rising edges between falling edges WINDOW_CYCLES apart, then wait for the read."""
        window = self.params["WINDOW_CYCLES"]
        self.window_count = 0

        def gate(k):
            if k == 0:
                self.window_open = True
            if k == window:
                self.window_open = False

        self.cycles(window + 1, gate)
        count = min(self.window_count, self.params["COUNT_MAX"])
        self.cycles(self.params["READ_CYCLES"])
        return count

    def pump(self, enable):
        """The pump and the preset change on a falling edge."""
        def switch(k):
            if k == 0:
                self.plant.set_controls(pump_enable=enable, preset=not enable)
        self.cycles(1, switch)

    def run(self, n_sel, extra_windows=4):
        params, plant = self.params, self.plant
        loop = plant.loop
        result = Startup()
        plant.set_controls(n_sel=n_sel, band=4, pump_enable=False, preset=True, preset_level=loop.vmid)

        # bias settle
        self.cycles(self.START_CYCLES + params["BIAS_CYCLES"])

        # band search
        lower, counted, below, above = 0, False, 0, params["COUNT_MAX"]
        probe = 4
        for step in range(4):
            plant.set_controls(band=probe)
            self.cycles(params["SETTLE_CYCLES"])
            count = self.count_window()
            result.probes.append((probe, count))
            valid = probe_valid(count, counted, below, above, step == 3, params)
            if valid and count <= params["WINDOW_CYCLES"]:
                lower, counted, below = probe, True, count
            else:
                above = count if valid else params["COUNT_MAX"]
            self.cycles(1)
            if step < 2:
                probe = lower + (2 >> step)
            elif step == 2 and not counted:
                probe = 0
            else:
                break
        band = choose_band(lower, counted, below, above, params)
        result.band = band
        plant.set_controls(band=band)
        low, high = band_window(params, n_sel)
        if not low <= band <= high:
            result.cal_fail = True
            return result

        # end-band check
        if band in (0, 7):
            result.end_check = True
            plant.set_controls(preset_level=loop.v_low if band == 0 else loop.v_high)
            self.cycles(params["END_SETTLE_CYCLES"])
            count = self.count_window()
            result.probes.append((band, count))
            if end_out_of_reach(band, count, below, params):
                result.cal_fail = True
                return result
            self.cycles(1)

        # loop close
        self.pump(True)
        self.cycles(params["CLOSE_CYCLES"])

        # lock detect over contiguous windows, each exact and free of slips
        exact = 0
        for window in range(params["LOCK_TIMEOUT_WINDOWS"]):
            start = self.now()
            slips = self.slips
            ratio_start = int(self.plant.ratio_cycles // params["RATIO_CYCLES"])
            self.window_count = 0
            self.window_open = True
            self.cycles(params["WINDOW_CYCLES"])
            count = min(self.window_count, params["COUNT_MAX"])
            ratio = int(self.plant.ratio_cycles // params["RATIO_CYCLES"]) - ratio_start
            if count == params["WINDOW_CYCLES"] and ratio_wrong(ratio, n_sel, params):
                break
            clean = count == params["WINDOW_CYCLES"] and self.slips == slips
            exact = exact + 1 if clean else 0
            if exact >= params["LOCK_WINDOWS"]:
                flag = start + (params["WINDOW_CYCLES"] + params["READ_CYCLES"] + 1) * self.period
                result.lock_us = (flag + self.LOCK_CROSSING_S) * 1e6
                break
        self.window_open = False
        if math.isnan(result.lock_us):
            result.cal_fail = True
            return result

        # keep going to see the phase error stay put
        self.cycles(extra_windows * params["WINDOW_CYCLES"])
        limit = SETTLED_PS * 1e-12
        settled = 0.0
        for moment, error in self.errors:
            if abs(error) > limit:
                settled = moment
        result.settled_us = settled * 1e6
        result.phase_error_ps = [(moment * 1e6, error * 1e12) for moment, error in self.errors]
        return result


def start_up(ring, n_sel, loop=None, params=None, f_ref=100e6, **plant_options):
    params = params or read_parameters()
    plant = Plant(ring, loop or LoopValues(), n_sel=n_sel, **plant_options)
    return Sequence(plant, params, f_ref).run(n_sel)


def band_drifts(drift_pct):
    """Drift from -40 to 125 C in % of a band's frequency, positive where the band runs faster cold: one figure for
    every band, or one for each band as eight values or a dict by band."""
    if isinstance(drift_pct, dict):
        try:
            by_band = {int(band): value for band, value in drift_pct.items()}
        except (TypeError, ValueError) as error:
            raise StartupError(f"drift keyed by {sorted(drift_pct)}, not by band") from error
        if sorted(by_band) != list(BANDS):
            raise StartupError(f"drift given for bands {sorted(by_band)}, not 0 to 7")
        drift_pct = [by_band[band] for band in BANDS]
    try:
        drift = np.asarray(drift_pct, dtype=float)
    except (TypeError, ValueError) as error:
        raise StartupError(f"drift {drift_pct!r} is not a number") from error
    if drift.shape not in ((), (len(BANDS),)):
        raise StartupError(f"drift holds {drift.size} values, not one or one for each of 8 bands")
    # half the frequency or more is no ring's drift, more likely a figure in the wrong unit
    if not np.all(np.isfinite(drift)) or np.any(np.abs(drift) >= 50):
        raise StartupError(f"drift {drift_pct!r} % is not a credible figure")
    return drift


def temperature_scales(drift_pct, temp_c):
    """Ring frequency at -40 C and at 125 C over that of a table taken at temp_c, for bands that drift drift_pct
    (band_drifts) from one end to the other. A figure for each band gives eight factors at each end."""
    drift = band_drifts(drift_pct)
    if not isinstance(temp_c, (int, float)) or not -40 <= temp_c <= 125:
        raise StartupError(f"table temperature {temp_c!r} lies outside -40 to 125 C")
    span = 125.0 - -40.0
    cold = 1 + drift / 100 * (temp_c + 40) / span
    hot = 1 - drift / 100 * (125 - temp_c) / span
    if drift.ndim == 0:
        return float(cold), float(hot)
    return cold, hot


def measured_scales(ring, vctrl, ratio):
    """Ring frequency at one temperature end over the table's, measured in every band at a few control voltages
    (ratio holds 8 rows of one value for each of vctrl), and spread over the table's own control voltages."""
    try:
        vctrl, ratio = np.asarray(vctrl, dtype=float), np.asarray(ratio, dtype=float)
    except (TypeError, ValueError) as error:
        raise StartupError("measured scales must be numbers") from error
    if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise StartupError("the control voltages of the measured scales must rise")
    if ratio.shape != (len(BANDS), vctrl.size):
        raise StartupError(f"measured scales hold {ratio.shape}, not 8 bands by {vctrl.size} points")
    # a ring that halves or gains half its frequency over the range is no credible measurement
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0.5) or np.any(ratio >= 1.5):
        raise StartupError("measured scales must lie between 0.5 and 1.5")
    return np.array([np.interp(ring.vctrl, vctrl, ratio[band]) for band in BANDS])


def check_scale(scale, ring):
    """A scale as Plant.drift takes it: one factor, one for each band, or one for each band and table point."""
    try:
        scale = np.asarray(scale, dtype=float)
    except (TypeError, ValueError) as error:
        raise StartupError(f"scale {scale!r} is not a number") from error
    if scale.shape not in ((), (len(BANDS),), (len(BANDS), ring.vctrl.size)):
        raise StartupError(f"scale holds {scale.shape}, not one, 8, or 8 by {ring.vctrl.size} factors")
    if not np.all(np.isfinite(scale)) or np.any(scale <= 0):
        raise StartupError("scales must be positive")
    return scale


def hold_over_temperature(ring, n_sel, start_scale, end_scale, loop=None, params=None, ramp_us=20.0, steps=40):
    """Calibrate with the ring scaled by start_scale (one temperature end), then move it to end_scale while locked.

    A scale is one factor, one for each band, or one for each band and table point (Plant.drift). Every window after
    lock is counted, and any count other than exact, or any slip, is a loss of lock. margin_pct is how far N x f_ref
    lies inside the calibrated band's reach at end_scale, as a share of N x f_ref, so a negative margin means that
    VCTRL rails at the far end.
    """
    params = params or read_parameters()
    plant = Plant(ring, loop or LoopValues(), n_sel=n_sel)
    plant.drift = start_scale
    sequence = Sequence(plant, params)
    result = sequence.run(n_sel, extra_windows=1)
    if result.cal_fail:
        return {"calibrated": False, "band": result.band, "held": False, "lock_time_us": math.nan}

    band = result.band
    target = n_total(n_sel) / sequence.period
    end = end_scale if np.ndim(end_scale) == 0 else end_scale[band]
    end_low, end_high = (end, end) if np.ndim(end) == 0 else (end[0], end[-1])
    low, high = end_low * ring.reach(band)[0], end_high * ring.reach(band)[1]
    margin_pct = 100 * min(target - low, high - target) / target

    window = params["WINDOW_CYCLES"]
    start_vctrl = plant.vctrl
    lowest = highest = start_vctrl
    windows = max(1, round(ramp_us * 1e-6 / sequence.period / window / steps))
    lost_at = None
    # the ramp, then a dwell at the far end
    for step in range(1, steps + 1 + DWELL_STEPS):
        plant.drift = start_scale + (end_scale - start_scale) * min(step, steps) / steps
        for _ in range(windows):
            slips = sequence.slips
            sequence.window_count = 0
            sequence.window_open = True
            sequence.cycles(window)
            sequence.window_open = False
            lowest, highest = min(lowest, plant.vctrl), max(highest, plant.vctrl)
            slipped = sequence.slips != slips
            if (sequence.window_count != window or slipped) and lost_at is None:
                lost_at = min(step, steps) / steps
    return {"calibrated": True, "band": band, "lock_time_us": result.lock_time_us, "vctrl_start": start_vctrl,
            "vctrl_end": plant.vctrl, "vctrl_low": lowest, "vctrl_high": highest, "margin_pct": margin_pct,
            "held": lost_at is None, "lost_at_share_of_ramp": lost_at}


def relock_after_power_down(ring, n_sel, loop=None, params=None, off_us=2.0):
    """Lock, enter power-down for off_us, leave it, and time the second start-up from the moment run returns.

    In power-down VMID is grounded and the preset switch holds the filter on it, so the second start-up begins from
    VCTRL near 0 V.
    """
    params = params or read_parameters()
    plant = Plant(ring, loop or LoopValues(), n_sel=n_sel)
    first = Sequence(plant, params)
    locked = first.run(n_sel, extra_windows=1)
    if locked.cal_fail:
        return locked

    plant.set_controls(powered=False, pump_enable=False, preset=True, preset_level=0.0)
    first.cycles(round(off_us * 1e-6 / first.period))
    plant.set_controls(powered=True)

    again = Sequence(plant, params)
    again.edge = first.edge
    start_us = again.now() * 1e6
    result = again.run(n_sel)
    result.lock_us -= start_us
    result.settled_us = max(result.settled_us - start_us, 0.0)
    return result


def band_windows(tables, params=None):
    """Lowest and highest band that the search chooses for each n_sel over the given ring tables."""
    params = params or read_parameters()
    chosen = {n_sel: [] for n_sel in N_SELS}
    for ring in tables:
        for n_sel in N_SELS:
            outcome = start_up(ring, n_sel, params=params)
            if outcome.band < 0:
                raise StartupError(f"no band chosen for n_sel {n_sel}")
            chosen[n_sel].append(outcome.band)
    return {n_sel: (min(bands), max(bands)) for n_sel, bands in chosen.items()}


def ring_of(blocks):
    """The ring table out of a corner's measured blocks: a RingTable, or blocks.ring or blocks["ring"]."""
    if isinstance(blocks, RingTable):
        return blocks
    ring = blocks.get("ring") if isinstance(blocks, dict) else getattr(blocks, "ring", None)
    if isinstance(ring, RingTable):
        return ring
    if isinstance(ring, (str, Path)):
        return RingTable.from_csv(ring)
    if isinstance(ring, dict) and "vctrl" in ring and "frequency" in ring:
        return RingTable(ring["vctrl"], ring["frequency"])
    raise StartupError("the measured blocks hold no ring table")


def loop_of(loop_for, ring, band, n_sel):
    """Pump and filter values from loop_for(band, n) (a LoopParameters), with the pump referred to band 3."""
    if loop_for is None:
        return LoopValues()
    p = loop_for(band, n_total(n_sel))
    law = (ring.f_mid(band) / ring.kvco(band)) / (ring.f_mid(3) / ring.kvco(3))
    return LoopValues(icp=float(p.icp) / law, r1=float(p.r1), c1=float(p.c1), c2=float(p.c2))


def worst_case(cases):
    """The case with the longest lock time; one that never locked counts as the longest."""
    if not cases:
        raise StartupError("no start-up case ran")
    return max(cases, key=lambda case: math.inf if math.isnan(case["lock_time_us"]) else case["lock_time_us"])


def lock_time_us(blocks, loop_for=None, params=None, drift_pct=None, temp_c=27.0, scales=None):
    """Worst lock time of a corner over every n_sel at 100 MHz, both end bands and a relock after power-down.

    For the end bands the corner's ring is scaled so that N x 100 MHz lies 10% of the band's tuning inside band 0
    at n_sel 0, and inside band 7 at n_sel 4, so the search must end there and pass the end-band check.

    With scales, the ring at -40 C and at 125 C over the table (Plant.drift), or else drift_pct (band_drifts) of a
    table taken at temp_c, every n_sel also calibrates at each temperature end and must hold lock while the ring
    moves to the other end. Those start-ups count towards the worst, and a hold that loses lock is a failed case.
    """
    params = params or read_parameters()
    ring = ring_of(blocks)
    cases = []

    def with_loop(start, table, n_sel, band_of, *options):
        # loop_for gives the loop at the band that the search picks, so a first run at band 3 finds the band
        outcome = start(table, n_sel, *options, loop=loop_of(loop_for, table, 3, n_sel), params=params)
        band = band_of(outcome)
        if loop_for is not None and band >= 0 and band != 3:
            outcome = start(table, n_sel, *options, loop=loop_of(loop_for, table, band, n_sel), params=params)
        return outcome

    def one(name, table, n_sel, start=start_up):
        outcome = with_loop(start, table, n_sel, lambda outcome: outcome.band)
        cases.append({"case": name, "n_sel": n_sel, "band": outcome.band, "end_check": outcome.end_check,
                      "cal_fail": outcome.cal_fail, "lock_us": outcome.lock_us,
                      "settled_us": outcome.settled_us, "lock_time_us": outcome.lock_time_us})

    for n_sel in N_SELS:
        one(f"n_sel {n_sel}", ring, n_sel)
    for band, share, n_sel in ((0, 0.1, 0), (7, 0.9, 4)):
        low, high = ring.reach(band)
        one(f"end band {band}", ring.scaled(n_total(n_sel) * 100e6 / (low + share * (high - low))), n_sel)
    one("relock after power-down", ring, 2, relock_after_power_down)

    holds = []
    if scales is not None:
        if len(scales) != 2:
            raise StartupError("scales must be given for -40 C and for 125 C")
        cold, hot = (check_scale(scale, ring) for scale in scales)
    elif drift_pct is not None:
        cold, hot = temperature_scales(drift_pct, temp_c)
    if scales is not None or drift_pct is not None:
        for n_sel in N_SELS:
            for start_c, end_c, start, end in ((-40, 125, cold, hot), (125, -40, hot, cold)):
                outcome = with_loop(hold_over_temperature, ring, n_sel, lambda outcome: outcome["band"], start, end)
                holds.append({"case": f"hold n_sel {n_sel} from {start_c} to {end_c} C", "n_sel": n_sel,
                              "start_c": start_c, "end_c": end_c, **outcome})
                cases.append({"case": f"n_sel {n_sel} at {start_c} C", "n_sel": n_sel, "band": outcome["band"],
                              "end_check": False, "cal_fail": not outcome["calibrated"],
                              "lock_us": outcome["lock_time_us"], "settled_us": math.nan,
                              "lock_time_us": outcome["lock_time_us"]})

    failed = [case["case"] for case in cases if case["cal_fail"] or math.isnan(case["lock_time_us"])]
    failed += [hold["case"] for hold in holds if hold["calibrated"] and not hold["held"]]
    worst = worst_case(cases)
    result = {"lock_time_us": math.inf if failed else worst["lock_time_us"], "worst": worst["case"],
              "failed": failed, "cases": cases}
    if scales is not None or drift_pct is not None:
        result["temperature_hold"] = holds
    return result
