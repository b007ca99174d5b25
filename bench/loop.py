"""Closed-loop bench: the whole transistor macro locking at N = 32 from a preset VCTRL and a 0.5 ns phase step."""

import argparse
import os

import numpy as np

from sim import measure, spice

F_REF = 100e6
N_SEL = 4
N_TOTAL = 2 * (12 + N_SEL)
F_RING = N_TOTAL * F_REF
PHASE_STEP = 0.5e-9
T_STOP = 1.0e-6
T_STEP = 5e-12
SETTLE_WINDOW = 20 / F_REF
SHORT_CYCLES = 10
V_LOW, V_MID, V_HIGH = 0.30, 0.55, 0.80

# free runs: band search needs only the ring frequency, the last one also two full feedback periods
SEARCH_RUN = 15e-9
# first guess of a band's relative tuning, ring bench at tt
RELATIVE_TUNING = 0.55

# nodes held by the preset: the filter's integrating capacitor and VCTRL
FILTER_NODES = ("xtop.vctrl", "xtop.xlpf.nint")

# A perfectly balanced divider never starts, so its master outputs begin 0.1 V apart. The ring starts by itself.
DIVIDER_START = ".ic v(xtop.xquad.ip)=0.75 v(xtop.xquad.in)=0.65"


def bits(name, value, width=3):
    return " ".join(f"{name}{k}={(value >> k) & 1}" for k in range(width))


def deck(band, vctrl, pump, tref, tstop, title):
    lines = [
        f"* {title}",
        spice.includes("blq_ring", "blq_quad", "blaquad"),
        spice.kit_cells(),
        f".param {bits('band', band)} {bits('nsel', N_SEL)} pump={pump}",
        f".param tref={tref:.6e} ten={tref + 0.5 / F_REF:.6e} tstop={tstop:.6e} tstep={T_STEP:.3e}",
        f".param tavg={max(0.0, tstop - SETTLE_WINDOW):.6e}",
        ".ic " + " ".join(f"v({node})={vctrl:.5f}" for node in FILTER_NODES),
        DIVIDER_START,
        f'.include "{spice.ROOT}/bench/loop.sp"',
        ".end",
    ]
    return "\n".join(lines)


def free_run(folder, band, vctrl, tstop=30e-9):
    """The macro with its pump off and no reference: ring frequency and feedback edges at a held VCTRL."""
    name = f"free_b{band}_v{vctrl * 1000:.0f}"
    spice.run(deck(band, vctrl, 0, 1.0, tstop, f"free-running ring, band {band}, VCTRL {vctrl:.3f} V"),
              folder, name, outputs=["loop.dat"])
    data = spice.table(folder / "loop.dat")
    (folder / "loop.dat").rename(folder / f"{name}.dat")
    frequency = 2 * measure.frequency(data["time"], data["v(clk_i)"], 0.6, skip=tstop / 3)
    feedback = measure.crossings(data["time"], data["v(xtop.fb)"], 0.6)
    return frequency, feedback


def find_band(folder):
    """Binary search of the band at VMID, as the sequencer does, then the better neighbour."""
    table = {}

    def at_mid(band):
        if band not in table:
            table[band] = free_run(folder, band, V_MID, SEARCH_RUN)[0]
        return table[band]

    band = 0
    for weight in (4, 2, 1):
        if at_mid(band + weight) <= F_RING:
            band += weight
    candidates = [k for k in (band, band + 1) if k <= 7]
    return min(candidates, key=lambda k: abs(at_mid(k) - F_RING)), table


def lock_voltage(folder, band, mid_frequency):
    """Secant steps on VCTRL until the free-running ring is within 0.05% of N x F_REF."""
    points = [(V_MID, mid_frequency)]
    vctrl = V_MID + (F_RING / mid_frequency - 1) / RELATIVE_TUNING
    for _ in range(4):
        frequency, feedback = free_run(folder, band, vctrl)
        points.append((vctrl, frequency))
        if abs(frequency / F_RING - 1) < 5e-4:
            return vctrl, frequency, feedback
        (v1, f1), (v2, f2) = points[-2:]
        vctrl = float(np.clip(v2 + (F_RING - f2) * (v2 - v1) / (f2 - f1), V_LOW - 0.05, V_HIGH + 0.05))
    raise spice.SimulationError(f"band {band}: no VCTRL within 0.30 to 0.80 V gives {F_RING / 1e9:.2f} GHz: {points}")


def first_regular_edge(feedback, frequency):
    """First feedback edge followed by a full count, so that the reference can be aligned to it."""
    period = N_TOTAL / frequency
    for first, second in zip(feedback, feedback[1:]):
        if abs((second - first) / period - 1) < 0.01:
            return first
    raise spice.SimulationError(f"the feedback divider gave no regular period: {np.diff(feedback)}")


def closed_loop(folder, band, vctrl, tref, tstop=T_STOP):
    spice.run(deck(band, vctrl, 1, tref, tstop, f"closed loop, band {band}, N {N_TOTAL}"),
              folder, "closed", outputs=["loop.dat"])
    return spice.table(folder / "loop.dat"), spice.measures((folder / "closed.log").read_text())


def short_figures(data, tref, vdd):
    """Ten reference cycles from lock: the feedback count and the sign of the first correction."""
    t = data["time"]
    reference = measure.crossings(t, data["v(ref_clk)"], vdd / 2)
    feedback = measure.crossings(t, data["v(xtop.fb)"], vdd / 2)
    times, error = measure.phase_errors(reference, feedback)
    vctrl = data["v(xtop.vctrl)"]
    start = np.searchsorted(t, tref)
    return {"short_cycles": times.size,
            "short_fb_period_ns": 1e9 * float(np.mean(np.diff(feedback[feedback >= tref]))),
            "short_phase_error_first_ps": 1e12 * error[0],
            "short_phase_error_last_ps": 1e12 * error[-1],
            "short_vctrl_step_mv": 1e3 * (vctrl[-1] - vctrl[start])}


def figures(data, measures, vdd, vdd_ring):
    t = data["time"]
    reference = measure.crossings(t, data["v(ref_clk)"], vdd / 2)
    feedback = measure.crossings(t, data["v(xtop.fb)"], vdd / 2)
    times, error = measure.phase_errors(reference, feedback)
    last = error[times >= t[-1] - SETTLE_WINDOW]
    if last.size < 19:
        raise measure.MeasureError(f"only {last.size} reference cycles in the last {SETTLE_WINDOW * 1e9:.0f} ns")
    power = -(measures["iring"] * vdd_ring + measures["icore"] * vdd)
    spur = measure.spur_dbc(t, data["v(clk_i)"], F_RING / 2, F_REF, t[-1] - SETTLE_WINDOW, t[-1])
    return {"phase_error_max_ps": 1e12 * float(np.max(np.abs(last))), "spur_dbc": spur, "power_mw": 1e3 * power}, (times, error)


def behavioural(folder):
    """Design aid: the same step and measurement on the behavioural loop. No figure of the specification comes from it."""
    kvco, f_mid = 1.0e9, 2.8e9
    vctrl = V_MID + (F_RING - f_mid) / kvco
    params = f".param ncount={N_TOTAL} kvco={kvco:g} f0={f_mid:g} v0={V_MID} vctrl0={vctrl:.4f} tref={0.25 / F_REF - PHASE_STEP:.4e}"
    text = (spice.ROOT / "bench" / "loop_behavioural.sp").read_text().replace(".option method=trap", params + "\n.option method=trap")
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
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--full-at", default="all", help="corners that run the whole 1 us loop, or all")
    arguments = parser.parse_args()
    if arguments.behavioural:
        folder = spice.ROOT / "build" / "behavioural"
        folder.mkdir(parents=True, exist_ok=True)
        behavioural(folder)
        return
    full_corners = arguments.full_at.split(",")

    folder = spice.run_folder()
    vdd, vdd_ring = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_RING"])

    band, table = find_band(folder)
    vctrl, frequency, feedback = lock_voltage(folder, band, table[band])
    tref = first_regular_edge(feedback, frequency) - PHASE_STEP
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")

    # The whole run takes over an hour of CPU, so other corners get ten reference cycles from lock until the
    # two-run form exists; their lock rows stay open.
    if os.environ["SIGNOFF_CORNER"] not in full_corners and "all" not in full_corners:
        data, _ = closed_loop(folder, band, vctrl, tref, tref + SHORT_CYCLES / F_REF + 2e-9)
        for name, value in short_figures(data, tref, vdd).items():
            print(f"{name} = {value:.4g}")
        return

    data, measures = closed_loop(folder, band, vctrl, tref)
    values, (times, error) = figures(data, measures, vdd, vdd_ring)

    np.savetxt(folder / "phase_error.csv", np.column_stack([times, error]), delimiter=",", header="time,phase_error",
               comments="")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    spice.bench_main(main, "loop bench")
