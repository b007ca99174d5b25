"""Closed-loop bench: a settling run around a behavioural ring, and ten reference cycles of the whole macro."""

import argparse
import math
import os
import re
import resource
import sys
from functools import partial
from pathlib import Path

import numpy as np

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(1, str(Path(__file__).resolve().parent))

import ring  # noqa: E402
from sim import measure, spice  # noqa: E402

F_REF = 100e6
N_SEL = 4
PHASE_STEP = 0.5e-9
V_LOW, V_MID, V_HIGH = 0.30, 0.55, 0.80
SETTLE_WINDOW = 20 / F_REF

# band search and lock voltage on the ring bench's deck
RELATIVE_TUNING = 0.55
LOCK_TOLERANCE = 5e-4
FIT_OFFSETS = (-0.08, -0.04, 0.04, 0.08)
FIT_SPAN = 0.1
GUESS_MARGIN = 0.85

# settling run, then a small step that keeps the loop within 30 ps of lock, where the 0.5 ns step spends few cycles
SETTLE_STOP = 1.0e-6
SETTLE_STEP = 10e-12
SETTLE_REFERENCE = 2e-9
SMALL_STEP = 20e-12
SMALL_RUN = 0.4e-6
# The ring's phase moves by SMALL_STEP over 1 ns in the middle of a reference period, clear of every edge.
SMALL_START = SETTLE_STOP + SETTLE_REFERENCE + 0.4 / F_REF
FEEDBACK_SHARPNESS = 30

# whole macro
MACRO_STEP = 5e-12
CYCLES = 10
FREE_RUN = 25e-9
POWER_WINDOW = 5 / F_REF
FULL_STOP = 1.0e-6
SAMPLE_LEAD = 50e-12
SOURCE_EDGE = 50e-12
COPY_EDGE = 0.2e-9
DIVIDER_START = 3e-9
# a reference edge that clears DN latched by the operating point, at most this early and this far ahead of the next
CLEAR_EDGE = 1e-9
CLEAR_GAP = 1e-9

# nodes held by the preset: the filter's integrating capacitor and VCTRL
FILTER_NODES = ("xtop.vctrl", "xtop.xlpf.nint")

# A perfectly balanced divider never starts, so its master outputs begin 0.1 V apart. The ring gets a short kick
# for the same reason, so that its phase at the first feedback edge does not hang on the solver's rounding.
MACRO_START = """.ic v(xtop.xquad.ip)=0.75 v(xtop.xquad.in)=0.65
ikick 0 xtop.xring.p1 pulse(0 0.5m 0 20p 20p 100p 1)"""


# The pump can instead run from the operating point on, which a pump that loses its bias while disabled needs
# (RL-2). The detector then starts with neither UP nor DN latched.
PUMP_FROM_START = False
DETECTOR_IDLE = ".ic v(xtop.xpfd.up_n)={vdd} v(xtop.xpfd.dn_n)={vdd}"


class Divide:
    def __init__(self, n_sel):
        self.n_sel = n_sel
        self.ratio = 2 * (12 + n_sel)
        self.f_ring = self.ratio * F_REF


def bits(name, value, width=3):
    return " ".join(f"{name}{k}={(value >> k) & 1}" for k in range(width))


def analysis_seconds(folder, name):
    """ngspice's own analysis time of one run, from its log."""
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", (Path(folder) / f"{name}.log").read_text(), re.M)
    if not found:
        raise measure.MeasureError(f"{name}: ngspice printed no analysis time")
    return float(found[-1])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ring alone: band, lock voltage and the frequency against VPG

class Ring:
    def __init__(self, folder, divide):
        self.folder = folder
        self.divide = divide
        self.bias = ring.bias_lines()
        self.points = {}

    def point(self, band, vctrl, f_guess):
        """Ring frequency and mean VPG at one band and VCTRL, on the ring bench's deck.

        The deck's time step follows f_guess, and a coarse step reads the ring up to 1% slow, so points run with
        different guesses are kept apart.
        """
        key = (band, round(vctrl, 4), f_guess)
        if key in self.points:
            return self.points[key]
        name = f"ring_b{band}_v{vctrl * 1e4:.0f}_g{f_guess / 1e6:.0f}"
        output = f"{name}.dat"
        text, found = re.subn(r"^wrdata ring\.dat .*$", f"wrdata {output} v(outp) v(outn) v(xring.vpg)",
                              ring.deck(band, vctrl, f_guess, self.bias), flags=re.M)
        if found != 1:
            raise spice.SimulationError("the ring deck no longer writes ring.dat in one wrdata line")
        spice.run(text, self.folder, name, outputs=[output])
        data = spice.table(self.folder / output)
        t, v = data["time"], data["v(outp)"] - data["v(outn)"]
        rises = measure.crossings(t, v, 0.0)
        rises = rises[rises >= ring.START]
        if rises.size < ring.CYCLES + 1:
            raise measure.MeasureError(f"{name}: {rises.size - 1} ring cycles after start-up, fewer than {ring.CYCLES}")
        window = (t >= rises[0]) & (t <= rises[-1])
        frequency = (rises.size - 1) / (rises[-1] - rises[0])
        vpg = np.trapezoid(data["v(xring.vpg)"][window], t[window]) / (t[window][-1] - t[window][0])
        self.points[key] = (frequency, vpg)
        return frequency, vpg

    def at_mid(self, band):
        return self.point(band, V_MID, ring.FIRST_GUESS)[0]

    def band(self, at_mid=None):
        """Binary search at VMID as the sequencer does, then the better of the band and the next one up."""
        at_mid = at_mid or self.at_mid
        band = 0
        for weight in (4, 2, 1):
            if at_mid(band + weight) <= self.divide.f_ring:
                band += weight
        candidates = [k for k in (band, band + 1) if k <= 7]
        return min(candidates, key=lambda k: abs(at_mid(k) - self.divide.f_ring))

    def lock_voltage(self, band, start=None):
        """Newton and secant steps on VCTRL from a first point (VCTRL, frequency) until the ring is within 0.05% of
        N x F_REF. The first point may come from a coarser run, so the secant uses only points run here."""
        target = self.divide.f_ring
        vctrl, frequency = start or (V_MID, self.at_mid(band))
        slope = RELATIVE_TUNING * target
        points = []
        for _ in range(5):
            vctrl = float(np.clip(vctrl + (target - frequency) / slope, V_LOW - 0.05, V_HIGH + 0.05))
            frequency = self.point(band, vctrl, GUESS_MARGIN * target)[0]
            points.append((vctrl, frequency))
            if abs(frequency / target - 1) < LOCK_TOLERANCE:
                return vctrl
            if len(points) > 1:
                (v1, f1), (v2, f2) = points[-2:]
                slope = (f2 - f1) / (v2 - v1)
        raise spice.SimulationError(f"band {band}: no VCTRL within 0.30 to 0.80 V gives {target / 1e9:.2f} GHz: {points}")

    def fit(self, band, vlock):
        """Quadratic fit of the ring frequency against VPG over VCTRL within 0.1 V of the lock voltage."""
        guess = GUESS_MARGIN * self.divide.f_ring
        for offset in FIT_OFFSETS:
            self.point(band, vlock + offset, guess)
        near = [(v, *value) for (b, v, g), value in self.points.items()
                if b == band and g == guess and abs(v - vlock) <= FIT_SPAN + 1e-6]
        vctrl, frequency, vpg = np.array(sorted(near)).T
        if frequency.size < 4:
            raise measure.MeasureError(f"only {frequency.size} ring points near {vlock:.3f} V")
        vpg0 = self.points[(band, round(vlock, 4), guess)][1]
        k2, k1, f0 = np.polyfit(vpg - vpg0, frequency, 2)
        residual = np.max(np.abs(np.polyval((k2, k1, f0), vpg - vpg0) - frequency)) / self.divide.f_ring
        if residual > 2e-3 or not np.all(np.sign(np.diff(frequency[np.argsort(vpg)])) == np.sign(k1)):
            raise measure.MeasureError(f"ring frequency against VPG is not smooth near {vlock:.3f} V "
                                       f"(residual {100 * residual:.2f}%)")
        kvco = np.polyval(np.polyder(np.polyfit(vctrl - vlock, frequency, 2)), 0.0)
        return {"f0": f0, "k1": k1, "k2": k2, "vpg0": vpg0, "kvco": kvco, "points": frequency.size,
                "residual": residual}


# settling run: transistor detector, pump, filter, V-to-I and bias around the fitted ring

def settle_deck(divide, band, vctrl, fit, tstop):
    tref = SETTLE_REFERENCE
    # The feedback source crosses mid-rail a half step after the reference source's 50 ps ramp does.
    tfb = tref + SOURCE_EDGE / 2 + PHASE_STEP
    lines = [
        f"* settling run, band {band}, N {divide.ratio}",
        spice.includes(),
        spice.kit_cells(),
        f".param {bits('band', band)} ncount={divide.ratio} fring={divide.f_ring:.6e} sharp={FEEDBACK_SHARPNESS}",
        f".param f0={fit['f0']:.9e} k1={fit['k1']:.9e} k2={fit['k2']:.9e} vpg0={fit['vpg0']:.6f}",
        f".param tref={tref:.6e} ten={tref + 0.5 / F_REF:.6e} tstop={tstop:.6e} tstep={SETTLE_STEP:.3e}",
        f".param tsmall={SMALL_START:.6e} small={SMALL_STEP * divide.f_ring:.6e}",
        f".ic v(vctrl)={vctrl:.5f} v(xlpf.nint)={vctrl:.5f} v(excess)={-divide.f_ring * tfb:.6f}",
        f'.include "{spice.ROOT}/bench/settle.sp"',
        ".end",
    ]
    return "\n".join(lines)


def settle(folder, divide, band, vctrl, fit, vdd, tstop=SETTLE_STOP + SMALL_RUN):
    """Lock, spur and the 0.5 ns step's response up to SETTLE_STOP, and the small step's response after it."""
    spice.run(settle_deck(divide, band, vctrl, fit, tstop), folder, "settle", outputs=["settle.dat"])
    data = spice.table(folder / "settle.dat")
    t = data["time"]
    if t[-1] < SMALL_START + 20 / F_REF:
        raise measure.MeasureError(f"the settling run ends at {t[-1] * 1e9:.0f} ns, before the small step settles")
    reference = measure.crossings(t, data["v(ref_clk)"], vdd / 2)
    feedback = measure.crossings(t, data["v(fb)"], vdd / 2)
    times, error = measure.phase_errors(reference, feedback)

    # the pump starts half a reference period after the first edge, so the response starts at the second
    enable = SETTLE_REFERENCE + 0.5 / F_REF
    times, error = times[times > enable], error[times > enable]
    np.savetxt(folder / "phase_error.csv", np.column_stack([times, error]), delimiter=",",
               header="time,phase_error", comments="")
    small = times > SMALL_START
    times, error, small_error = times[times < SETTLE_STOP], error[times < SETTLE_STOP], error[small]
    last = error[times >= SETTLE_STOP - SETTLE_WINDOW]
    if last.size < 19:
        raise measure.MeasureError(f"only {last.size} reference cycles in the last {SETTLE_WINDOW * 1e9:.0f} ns")

    # The reference spur comes from this run: CLK_I is the ring's phase halved, on a grid fine enough for the spectrum.
    start, stop = SETTLE_STOP - SETTLE_WINDOW, SETTLE_STOP
    grid = np.linspace(start, stop, int(64 * divide.f_ring / 2 * SETTLE_WINDOW) + 1)
    cycles = divide.f_ring * grid + np.interp(grid, t, data["v(excess)"])
    spur = measure.spur_dbc(grid, np.cos(np.pi * cycles), divide.f_ring / 2, F_REF, start, stop)

    return {"phase_error_max_ps": 1e12 * float(np.max(np.abs(last))),
            "spur_dbc": spur,
            "settle_cpu_s": analysis_seconds(folder, "settle"),
            "settle_first_error_ps": 1e12 * error[0],
            "settle_vctrl_final_v": float(np.interp(SETTLE_STOP, t, data["v(vctrl)"])),
            "settle_times": times,
            "settle_error": error,
            "small_error": small_error,
            "small_first_error_ps": 1e12 * small_error[0] if small_error.size else math.nan}


# whole macro

PROBES = "v(ref_clk) v(xtop.fb) v(xtop.vctrl) v(xtop.xlpf.nint) v(xtop.ringp) v(xtop.ringn) v(clk_i)"


def write_probes(output, extra=""):
    return f"set wr_singlescale\nset wr_vecnames\nset numdgt=15\nwrdata {output} {PROBES} {extra}\nrusage all"


def reference_source(rises):
    """The reference as a PWL source with 50 ps edges, high for half a period or half the gap to the next rise.

    An early edge closer than a period to the next one must still fall well ahead of it. With a low pulse of 150 ps
    between them, DN stayed set from the pump's enable to the next reference edge at ss_hot.
    """
    points = ["0 0"] if rises else ["0 0 1 0"]
    for rise, following in zip(rises, list(rises[1:]) + [rises[-1] + 1 / F_REF] if rises else []):
        fall = rise + min(0.5 / F_REF, 0.5 * (following - rise)) - SOURCE_EDGE
        points.append(f"{rise:.6e} 0 {rise + SOURCE_EDGE:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + SOURCE_EDGE:.6e} 0")
    return f"vrefsrc refsrc 0 pwl({' '.join(points)})"


def macro_deck(divide, band, vctrl, pump, rises, analysis, title, early=False):
    enable = rises[0] + 0.5 / F_REF if rises else 1.0
    lines = [
        f"* {title}",
        spice.includes("blq_ring", "blq_quad", "blaquad"),
        spice.kit_cells(),
        f".param {bits('band', band)} {bits('nsel', divide.n_sel)} pump={pump} early={int(early)}",
        f".param ten={enable:.6e} tcopy={COPY_EDGE:.4e}",
        ".ic " + " ".join(f"v({node})={vctrl:.5f}" for node in FILTER_NODES),
        MACRO_START,
        DETECTOR_IDLE if early else "",
        reference_source(rises),
        f'.include "{spice.ROOT}/bench/loop.sp"',
        analysis,
        ".end",
    ]
    return "\n".join(lines)


def next_feedback_edge(folder, divide, band, vctrl, vdd, rises, after, early):
    """The macro with the reference edges given, stopped at its first feedback edge after the time given.

    Returns that edge and the reference driver's delay. The deck is the closed run's up to that edge, because the
    operating point of the divider's latches, and with it the first feedback edge, follows every device and
    source value at time zero.
    """
    # Each stop clears the last, so the run halts on the first rising FB after a low FB after the time given.
    analysis = f""".control
stop when time > {after:.4e}
tran {MACRO_STEP:.3e} {FREE_RUN:.4e} 0 {MACRO_STEP:.3e}
delete all
stop when v(xtop.fb) < {0.25 * vdd:.4f}
resume
delete all
stop when v(xtop.fb) > {0.5 * vdd:.4f}
resume
{write_probes("free.dat", "v(ref_copy) v(xtop.xpfd.dn_n)")}
.endc"""
    spice.run(macro_deck(divide, band, vctrl, int(early), rises, analysis, f"macro up to a feedback edge, band {band}",
                         early), folder, "free", outputs=["free.dat"])
    data = spice.table(folder / "free.dat")
    feedback = measure.crossings(data["time"], data["v(xtop.fb)"], vdd / 2)
    feedback = feedback[feedback > after]
    if feedback.size == 0:
        raise measure.MeasureError(f"no feedback edge between {after * 1e9:.1f} and {FREE_RUN * 1e9:.0f} ns")
    copy = measure.crossings(data["time"], data["v(ref_copy)"], vdd / 2)
    if copy.size != 1:
        raise measure.MeasureError(f"the reference driver's copy gave {copy.size} rising edges, not one")
    down_latched = bool(data["v(xtop.xpfd.dn_n)"][0] < vdd / 2)
    return float(feedback[0]), float(copy[0] - COPY_EDGE - SOURCE_EDGE / 2), down_latched


def reference_lead(edge, driver):
    """Source edge that puts the driven REF_CLK edge PHASE_STEP ahead of the feedback edge, wherever it falls."""
    return edge - PHASE_STEP - driver - SOURCE_EDGE / 2


def aligned_reference(edge, driver):
    """reference_lead, which must leave room for the source's first edge."""
    tref = reference_lead(edge, driver)
    if tref < SOURCE_EDGE:
        raise measure.MeasureError(f"the feedback edge at {edge * 1e9:.2f} ns leaves no room for the reference")
    return tref


def window_start(folder, divide, band, vctrl, vdd, early):
    """Reference edges ahead of the window, the window's first reference edge, the driver's delay and CPU seconds.

    Every feedback edge of the dividers' start-up gets a reference edge of its own PHASE_STEP ahead, since a feedback
    edge alone leaves DN latched and the detector would pair each later edge with the wrong one. Each such edge can
    move the later ones, so the macro is run again up to the next feedback edge after each.
    """
    rises, after, seconds = [], 0.0, 0.0
    for _ in range(5):
        edge, driver, down_latched = next_feedback_edge(folder, divide, band, vctrl, vdd, rises, after, early)
        seconds += analysis_seconds(folder, "free")
        if down_latched and not rises:
            # DN latched by the operating point pairs every later feedback edge with the wrong reference edge, so
            # a reference edge of its own clears it well ahead of the first aligned one.
            clear = min(CLEAR_EDGE, reference_lead(edge, driver) - CLEAR_GAP)
            if clear < SOURCE_EDGE:
                # The first feedback edge comes too early to clear DN ahead of it. DN is already set, so that edge
                # changes nothing, and the clearing edge follows it instead.
                clear = edge + CLEAR_GAP
                after = clear
            rises.append(clear)
            continue
        if edge >= DIVIDER_START:
            return rises, aligned_reference(edge, driver), driver, seconds
        rises.append(aligned_reference(edge, driver))
        after = edge + SOURCE_EDGE
    raise measure.MeasureError(f"the feedback divider gave no edge after {DIVIDER_START * 1e9:.0f} ns in five runs")


def macro(folder, divide, band, vctrl, rises, tstop, name, early=False):
    # Analysis and measures stay inside the control block, since ngspice -b runs a deck's .tran once more after the
    # block when the deck holds .meas lines.
    window = f"from={max(0.0, tstop - POWER_WINDOW):.6e} to={tstop:.6e}"
    analysis = f""".control
tran {MACRO_STEP:.3e} {tstop:.6e} 0 {MACRO_STEP:.3e}
meas tran iring avg i(vring) {window}
meas tran icore avg i(vcore) {window}
{write_probes(f"{name}.dat")}
.endc"""
    spice.run(macro_deck(divide, band, vctrl, 1, rises, analysis, f"closed loop, band {band}, N {divide.ratio}", early),
              folder, name, outputs=[f"{name}.dat"])
    return spice.table(folder / f"{name}.dat"), spice.measures((folder / f"{name}.log").read_text())


def power_mw(measures, vdd, vdd_ring):
    missing = [name for name in ("iring", "icore") if name not in measures]
    if missing:
        raise measure.MeasureError(f"no supply current {missing[0]} in the log")
    return -1e3 * (measures["iring"] * vdd_ring + measures["icore"] * vdd)


def ten_cycles(data, divide, tref, vdd):
    """Feedback count, phase error and the integrating node before each reference edge."""
    t = data["time"]
    reference = measure.crossings(t, data["v(ref_clk)"], vdd / 2)
    reference = reference[reference >= tref][:CYCLES + 1]
    feedback = measure.crossings(t, data["v(xtop.fb)"], vdd / 2)
    feedback = feedback[feedback >= (reference[0] if reference.size else t[-1]) - 0.5 / F_REF]
    if reference.size < CYCLES + 1 or feedback.size < CYCLES + 1:
        raise measure.MeasureError(f"{reference.size} reference and {feedback.size} feedback edges in the run, "
                                   f"fewer than {CYCLES + 1}")
    feedback = feedback[:CYCLES + 1]
    _, error = measure.phase_errors(reference, feedback)
    if error.size != CYCLES + 1:
        raise measure.MeasureError(f"{error.size} of {CYCLES + 1} reference edges have a feedback edge near them")

    ring_rises = measure.crossings(t, data["v(xtop.ringp)"] - data["v(xtop.ringn)"], 0.0)
    counts = measure.cycle_counts(ring_rises, feedback)
    integrating = measure.samples_before(t, data["v(xtop.xlpf.nint)"], reference, SAMPLE_LEAD)

    # a reference that leads (feedback late, positive error) must raise VCTRL
    sign = np.sign(error[0])
    return {"count_error": measure.count_error(counts, divide.ratio),
            "correction_mv": 1e3 * sign * (integrating[-1] - integrating[0]),
            "macro_first_error_ps": 1e12 * error[0],
            "macro_last_error_ps": 1e12 * error[-1],
            "macro_counts": counts,
            "macro_error": error,
            "macro_reference": reference,
            "macro_integrating": integrating}


def transistor_run(folder, divide, band, vctrl, vdd, vdd_ring):
    early, window, driver, free_cpu = window_start(folder, divide, band, vctrl, vdd, PUMP_FROM_START)
    rises = early + [window + k / F_REF for k in range(CYCLES + 1)]
    data, measures = macro(folder, divide, band, vctrl, rises, window + CYCLES / F_REF + PHASE_STEP + 1.0e-9, "closed",
                           PUMP_FROM_START)
    values = ten_cycles(data, divide, window, vdd)

    # The pump is enabled half a period after the first reference edge, so the window's first edge kicks only when
    # an edge of the dividers' start-up came before it.
    values["macro_kicks"] = CYCLES if early or PUMP_FROM_START else CYCLES - 1
    values["power_mw"] = power_mw(measures, vdd, vdd_ring)
    values["reference_driver_ps"] = 1e12 * driver
    values["reference_early_edges"] = len(early)
    values["free_cpu_s"] = free_cpu
    values["macro_cpu_s"] = analysis_seconds(folder, "closed")
    return values


# model comparison

def settled_response(values):
    """The settling run's phase error after the pump starts, and its step, both less the settled offset; and the
    same for the small step, which starts from that settled state."""
    error = np.asarray(values["settle_error"], dtype=float)
    offset = float(np.mean(error[-int(SETTLE_WINDOW * F_REF):]))
    small = np.asarray(values["small_error"], dtype=float) - offset
    if small.size < 20:
        raise measure.MeasureError(f"{small.size} reference cycles after the small step, fewer than 20")
    return error - offset, error[0] - offset, small, small[0]


def model_agreement(values, parameters, charge=None):
    """The model against the settling run and the ten transistor cycles, for one LoopParameters at this lock point,
    with the measured charge curve of the detector and pump where it is given.

    model_error_pct is the largest of four, each relative: the loop gain fitted to the settling response against the
    model's own (1), the largest difference of the two step responses, and the same two for the small step.
    model_correction_error_pct compares the integrating node's change over the ten transistor cycles with the
    model's C1 voltage.
    """
    from model import loop as model_loop

    response, step, small, small_step = settled_response(values)
    errors = {}
    for name, measured, size in (("", response, step), ("small_", small, small_step)):
        predicted = model_loop.phase_step(parameters, size, measured.size, charge)
        gain = model_loop.fit_loop_gain(parameters, measured, size, charge)
        errors[f"model_{name}gain_scale"] = gain
        errors[f"model_{name}gain_error_pct"] = 100 * abs(gain - 1)
        errors[f"model_{name}response_error_pct"] = 100 * float(np.max(np.abs(measured - predicted)) / abs(size))
    figures = dict(errors)
    figures["model_error_pct"] = max(value for name, value in errors.items() if name.endswith("_pct"))
    figures["model_small_step_ps"] = 1e12 * small_step

    # The model kicks at each of the transistor run's reference edges but the last, and its C1 voltage is read one
    # period after its last kick, as the transistor run samples the node before the last edge.
    integrating = np.asarray(values["macro_integrating"], dtype=float)
    kicks = int(values["macro_kicks"])
    first = float(values["macro_error"][-kicks - 1])
    transition, kick, _ = model_loop._sampled(parameters)
    state = np.zeros(transition.shape[0])
    for cycle_error in model_loop.phase_step(parameters, first, kicks, charge):
        state = transition @ state + kick * model_loop.pump_drive(parameters, cycle_error, charge)
    measured = integrating[-1] - integrating[-kicks - 1]
    figures["model_correction_mv"] = 1e3 * state[0] * np.sign(first)
    figures["model_correction_error_pct"] = 100 * abs(state[0] - measured) / abs(measured)
    return figures


def block_parameters(folder, band, vdd, kvco, ratio):
    """LoopParameters from the block benches' pump and small-signal runs at this corner, for a standalone run.

    The second set takes the pump's gain from its charge at large errors in place of the slope near zero, which is
    about twice as steep, so that the printout shows how much of the difference the pump's curvature explains.
    """
    import blocks
    from model.loop import LoopParameters

    pump = blocks.measure_pump(folder, band, vdd)
    small = blocks.measure_small_signal(folder)
    common = {"r1": small["r1"], "c1": small["c1"], "c2": small["c2"], "kvco": kvco, "n": ratio, "f_ref": F_REF,
              "vtoi_pole_hz": small["vtoi_pole_hz"]}
    large = 0.5 * (pump.figures["up_gain"] + pump.figures["down_gain"])
    return LoopParameters(icp=pump.gain, **common), LoopParameters(icp=large, **common)


def corner_values(corner_env):
    return float(corner_env["SIGNOFF_VDD"]), float(corner_env["SIGNOFF_VDD_RING"])


def add_jobs(jobs, folder, corner_env, n_sel=N_SEL, lock_needs=("ring", "pump_b3")):
    """The two-run form at one corner as jobs, 'loop' giving run_loop()'s values.

    The lock point comes first: from the block jobs' ring bands and band 3's pump run where lock_needs names both,
    from the band search on the ring deck at a measured VMID where it names one job giving VMID, and from that search
    at the nominal VMID where it is empty. The transistor run needs only the
    lock point and is the longest, so it starts at once, beside the fit's ring points and the settling run.
    """
    import blocks

    folder = Path(folder)
    divide = Divide(n_sel)
    vdd, vdd_ring = corner_values(corner_env)
    oscillator = Ring(folder / "lock", divide)

    def lock(*found):
        if not found:
            band = oscillator.band()
            return band, oscillator.lock_voltage(band)
        if len(found) == 1:
            # the sequencer's search at the measured VMID, each band on the ring deck (Ring.point keeps each run)
            vmid = found[0]

            def frequency(k):
                return oscillator.point(k, vmid, ring.guess(k, vmid))[0]

            band = oscillator.band(frequency)
            return band, oscillator.lock_voltage(band, (vmid, frequency(band)))
        ring_bands, pump = found
        band = oscillator.band(lambda k: ring_bands[k].frequency_at(pump.vmid))
        start = float(np.clip(ring_bands[band].lock_vctrl(divide.f_ring) or V_MID, V_LOW, V_HIGH))
        return band, oscillator.lock_voltage(band, (start, float(ring_bands[band].frequency_at(start))))

    def fit_point(offset, point):
        band, vctrl = point
        return oscillator.point(band, vctrl + offset, GUESS_MARGIN * divide.f_ring)

    def gather(point, fit, settling, transistors):
        band, vctrl = point
        return {**settling, **transistors, "band": band, "vctrl_lock_v": vctrl, "kvco_ghz_v": fit["kvco"] / 1e9,
                "ring_points": len(oscillator.points), "ring_fit_residual_pct": 100 * fit["residual"]}

    jobs.add("loop_lock", lock, needs=lock_needs, urgency=blocks.URGENT)
    jobs.add("loop_transistors", lambda point: transistor_run(folder / "macro", divide, *point, vdd, vdd_ring),
             needs=["loop_lock"], urgency=blocks.URGENT)
    points = [jobs.add(f"loop_fit_{k}", partial(fit_point, offset), needs=["loop_lock"], urgency=blocks.SOON)
              for k, offset in enumerate(FIT_OFFSETS)]
    jobs.add("loop_fit", lambda point, *_: oscillator.fit(*point), needs=["loop_lock", *points], urgency=blocks.SOON)
    jobs.add("loop_settle", lambda point, fit: settle(folder, divide, *point, fit, vdd),
             needs=["loop_lock", "loop_fit"], urgency=blocks.SOON)
    return jobs.add("loop", gather, needs=["loop_lock", "loop_fit", "loop_settle", "loop_transistors"],
                    urgency=blocks.SOON)


def run_loop(folder, corner_env, n_sel=N_SEL, blocks=None):
    """The two-run form at one corner: figures for the loop rows, and the arrays the model comparison needs.

    blocks, the block benches' record of this corner when the caller has one, stands in for the band search and
    gives the secant its first point. The lock voltage and the fit are still found on the ring deck here, with the
    time step that the fit needs.
    """
    import blocks as block_bench

    started = cpu_seconds()
    jobs = block_bench.Jobs()
    if blocks is None:
        add_jobs(jobs, folder, corner_env, n_sel, lock_needs=())
    else:
        jobs.add("ring", lambda: blocks.ring)
        jobs.add("pump_b3", lambda: blocks.pump[3])
        add_jobs(jobs, folder, corner_env, n_sel)
    values = jobs.run().result("loop")
    values["cpu_s"] = cpu_seconds() - started
    return values


def full_run(folder, corner_env, n_sel=N_SEL):
    """The whole 1 us transistor loop from a preset VCTRL and a 0.5 ns phase step."""
    folder = Path(folder)
    divide = Divide(n_sel)
    vdd, vdd_ring = corner_values(corner_env)
    started = cpu_seconds()
    oscillator = Ring(folder, divide)
    band = oscillator.band()
    vctrl = oscillator.lock_voltage(band)
    _, tref, _, _ = window_start(folder, divide, band, vctrl, vdd, early=False)
    rises = [tref + k / F_REF for k in range(int((FULL_STOP - tref) * F_REF) + 1)]
    data, measures = macro(folder, divide, band, vctrl, rises, FULL_STOP, "full")

    t = data["time"]
    reference = measure.crossings(t, data["v(ref_clk)"], vdd / 2)
    feedback = measure.crossings(t, data["v(xtop.fb)"], vdd / 2)
    times, error = measure.phase_errors(reference, feedback)
    last = error[times >= t[-1] - SETTLE_WINDOW]
    if last.size < 19:
        raise measure.MeasureError(f"only {last.size} reference cycles in the last {SETTLE_WINDOW * 1e9:.0f} ns")
    np.savetxt(folder / "phase_error.csv", np.column_stack([times, error]), delimiter=",",
               header="time,phase_error", comments="")
    return {"band": band, "vctrl_lock_v": vctrl,
            "phase_error_max_ps": 1e12 * float(np.max(np.abs(last))),
            "spur_dbc": measure.spur_dbc(t, data["v(clk_i)"], divide.f_ring / 2, F_REF, t[-1] - SETTLE_WINDOW, t[-1]),
            "power_mw": power_mw(measures, vdd, vdd_ring),
            "cpu_s": cpu_seconds() - started}


def behavioural(folder):
    """Design aid: the same step and measurement on the behavioural loop. No figure of the specification comes from it."""
    divide = Divide(N_SEL)
    kvco, f_mid = 1.0e9, 2.8e9
    vctrl = V_MID + (divide.f_ring - f_mid) / kvco
    params = (f".param ncount={divide.ratio} kvco={kvco:g} f0={f_mid:g} v0={V_MID} vctrl0={vctrl:.4f} "
              f"tref={0.25 / F_REF - PHASE_STEP:.4e}")
    text = (spice.ROOT / "bench" / "loop_behavioural.sp").read_text().replace(".option method=trap",
                                                                               params + "\n.option method=trap")
    spice.run(text, folder, "behavioural", outputs=["loop.dat"])
    data = spice.table(folder / "loop.dat")
    reference = measure.crossings(data["time"], data["v(ref)"], 0.6)
    feedback = measure.crossings(data["time"], data["v(fb)"], 0.6)
    times, error = measure.phase_errors(reference, feedback)
    last = error[times >= data["time"][-1] - SETTLE_WINDOW]
    print(f"phase_error_first_ps = {1e12 * error[0]:.4g}")
    print(f"phase_error_max_ps = {1e12 * float(np.max(np.abs(last))):.4g}")
    print(f"vctrl_final_v = {data['v(vctrl)'][-1]:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", choices=("two", "full"), default="two",
                        help="settling run and ten transistor cycles, or the whole 1 us transistor loop")
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--n-sel", type=int, default=N_SEL, choices=range(5))
    arguments = parser.parse_args()
    if arguments.behavioural:
        folder = spice.ROOT / "build" / "behavioural"
        folder.mkdir(parents=True, exist_ok=True)
        behavioural(folder)
        return 0

    folder = spice.run_folder()
    if arguments.run == "full":
        values = full_run(folder, os.environ, arguments.n_sel)
    else:
        values = run_loop(folder, os.environ, arguments.n_sel)
        if (spice.ROOT / "model" / "loop.py").is_file():
            started = cpu_seconds()
            parameters, large = block_parameters(folder, values["band"], corner_values(os.environ)[0],
                                                 1e9 * values["kvco_ghz_v"], Divide(arguments.n_sel).ratio)
            values.update(model_agreement(values, parameters))
            values["model_icp_ua"] = 1e6 * parameters.icp
            values["model_large_icp_ua"] = 1e6 * large.icp
            values["model_large_error_pct"] = model_agreement(values, large)["model_error_pct"]
            values["model_cpu_s"] = cpu_seconds() - started
    for name, value in values.items():
        if np.ndim(value) == 0:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "loop bench")
