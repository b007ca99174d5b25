"""Divide-by-2 input range, from a ring-like clock through the quadrature path."""

import argparse
import sys
from pathlib import Path

import numpy as np

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, spice  # noqa: E402
from sim.jobs import Jobs  # noqa: E402

# every 100 MHz across the rows' span, coarse outside it, bisection at the ends of the working run
SPAN_GHZ = (1.8, 4.0)
SPAN_STEP_GHZ = 0.1
OUTER_GHZ = [1.0, 1.4, 4.5, 5.0, 6.0]
EDGE_STEPS = 3

# ring output as the level shifter sees it
RING_DROP = 0.2
RING_AMPLITUDE = 0.175
RING_IMPEDANCE = 300

SETTLE_CYCLES = 10
MEASURE_CYCLES = 12
# 30 steps a cycle lowered the highest input at ff_cold from 5.5 to 5.375 GHz
STEPS_PER_CYCLE = 60

MIN_SWING = 0.2
PERIOD_TOLERANCE = 0.05
LAG_WINDOW = (0.15, 0.35)

VECTORS = ["v(xquad.ckp)", "v(xquad.ckn)", "v(xquad.ip)", "v(xquad.in)", "v(xquad.qp)", "v(xquad.qn)"]


def ring_source(fin, amplitude=RING_AMPLITUDE):
    """Supplies, the ring's outputs through their source impedance into INP/INN, and the bias with its loads."""
    return f"""vdd12 vdd12 0 {{vdd}}
vdd25 vdd25 0 {{vdd_ring}}
vpd pd 0 0

* ring outputs
vringp sourcep 0 dc {{vdd_ring-{RING_DROP}}} sin({{vdd_ring-{RING_DROP}}} {amplitude} {fin} 0 0 0)
vringn sourcen 0 dc {{vdd_ring-{RING_DROP}}} sin({{vdd_ring-{RING_DROP}}} {amplitude} {fin} 0 0 180)
rringp sourcep inp {RING_IMPEDANCE}
rringn sourcen inn {RING_IMPEDANCE}

* bias from outside the macro; the ring and pump outputs of blq_bias get their usual loads
iref vdd12 iref 10u
xbias iref 0 vmid vlow vhigh ib_ring ib_ef ib_div ib_cp vdd12 vdd25 0 blq_bias
rring vdd25 ib_ring 40k
rpump vdd12 ib_cp 40k"""


def deck(fin, clocked=True, output="divider.txt", amplitude=RING_AMPLITUDE):
    period = 1 / fin
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
    step = period / STEPS_PER_CYCLE
    if not clocked:
        amplitude = 0
    return f"""divider input range at {fin / 1e9:.4g} GHz
{spice.includes("blq_quad")}
{spice.kit_cells()}

{ring_source(fin, amplitude)}

xquad inp inn ib_ef ib_div pd clk_i clk_q clk_ib clk_qb fbclk qtap vdd12 vdd25 0 blq_quad

* next stage outside the macro
{next_stages()}
xcfb fbclk 0 cparasitic c=20f

* mismatch stand-in that tips the latches off their balanced start
ikick 0 xquad.ip pwl(0 0 {0.2 * period} 0 {0.3 * period} 20u {0.5 * period} 20u {0.6 * period} 0)

.option method=trap klu
.control
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {output} {' '.join(VECTORS)}
.endc
.end
"""


def next_stages():
    lines = []
    for phase in ("i", "q", "ib", "qb"):
        lines.append(f"xwire_{phase} clk_{phase} 0 cparasitic c=100f")
        lines.append(f"xnext_{phase} next_{phase} clk_{phase} vdd12 0 sg13g2_buf_8")
    return "\n".join(lines)


def simulate(folder, fin, clocked=True, amplitude=RING_AMPLITUDE):
    name = f"divider_{fin / 1e9:.4f}ghz" if clocked else "divider_free"
    # each run writes its own data file, so that runs can go side by side in one folder
    spice.run(deck(fin, clocked, f"{name}.txt", amplitude), folder, name, outputs=[f"{name}.txt"])
    return spice.table(folder / f"{name}.txt")


def toggles(t, v, skip):
    """Rising edges of a clean toggle after skip, or None when v does not swing through +-MIN_SWING/2."""
    half = MIN_SWING / 2
    window = t >= skip
    if not window.any() or v[window].max() < half or v[window].min() > -half:
        return None
    counts = [measure.crossings(t[window], v[window], level).size for level in (-half, 0.0, half)]
    if max(counts) - min(counts) > 1:
        return None
    return measure.crossings(t[window], v[window], 0.0)


def divides(data, fin):
    """True when I and Q run at exactly fin/2 with Q a quarter output period behind I."""
    t = data["time"]
    skip = SETTLE_CYCLES / fin
    out_period = 2 / fin
    edges = {}
    for name, (plus, minus) in {"i": ("v(xquad.ip)", "v(xquad.in)"), "q": ("v(xquad.qp)", "v(xquad.qn)")}.items():
        rises = toggles(t, data[plus] - data[minus], skip)
        if rises is None or rises.size < MEASURE_CYCLES // 2 - 1:
            return False
        periods = np.diff(rises)
        if np.any(np.abs(periods / out_period - 1) > PERIOD_TOLERANCE):
            return False
        edges[name] = rises
    after = np.searchsorted(edges["q"], edges["i"], side="right")
    valid = after < edges["q"].size
    lag = (edges["q"][after[valid]] - edges["i"][valid]) / out_period
    return lag.size > 0 and bool(np.all((lag > LAG_WINDOW[0]) & (lag < LAG_WINDOW[1])))


def clock_swing(data, fin):
    t = data["time"]
    window = t >= SETTLE_CYCLES / fin
    clock = data["v(xquad.ckp)"][window] - data["v(xquad.ckn)"][window]
    return clock.max() - clock.min()


def free_running(folder):
    """Self-oscillation with the ring held at its common mode, input-referred, or None."""
    fin = 2.7e9
    data = simulate(folder, fin, clocked=False)
    t = data["time"]
    rises = toggles(t, data["v(xquad.ip)"] - data["v(xquad.in)"], SETTLE_CYCLES / fin)
    if rises is None or rises.size < 3:
        return None
    return 2 * (rises.size - 1) / (rises[-1] - rises[0])


def span_points():
    low, high = SPAN_GHZ
    count = int(round((high - low) / SPAN_STEP_GHZ))
    return [round(low + k * (high - low) / count, 4) for k in range(count + 1)]


def sweep_points():
    return sorted(set(OUTER_GHZ + span_points()))


def span_only(folder, amplitude):
    """Every 100 MHz step of the rows' span at a weaker drive, side by side, and the steps that do not divide."""
    jobs = Jobs()
    for ghz in span_points():
        jobs.add(f"{ghz:.4f}", lambda ghz=ghz: divides(simulate(folder, ghz * 1e9, amplitude=amplitude), ghz * 1e9))
    jobs.run()
    misses = [ghz for ghz in span_points() if not jobs.result(f"{ghz:.4f}")]
    if misses:
        print(f"no division at {', '.join(f'{ghz:.4g}' for ghz in misses)} GHz", file=sys.stderr)
    print(f"span_misses = {len(misses)}")
    return 0


def main():
    """The sweep and the free-running run side by side, then each edge of the working run bisected, both edges at
    once."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--amplitude", type=float, default=RING_AMPLITUDE, help="ring drive on each side, V")
    parser.add_argument("--span-only", action="store_true", help="only the 100 MHz steps of the rows' span")
    options = parser.parse_args()
    folder = spice.run_folder()
    if options.span_only:
        return span_only(folder, options.amplitude)

    def point(ghz):
        data = simulate(folder, ghz * 1e9, amplitude=options.amplitude)
        return divides(data, ghz * 1e9), clock_swing(data, ghz * 1e9)

    jobs = Jobs()
    for ghz in sweep_points():
        jobs.add(f"{ghz:.4f}", lambda ghz=ghz: point(ghz))
    jobs.add("free", lambda: free_running(folder))
    jobs.run()
    results = {ghz: jobs.result(f"{ghz:.4f}") for ghz in sweep_points()}
    fosc = jobs.result("free")

    # contiguous run around self-oscillation, or the widest run
    grid = sorted(results)
    runs, current = [], []
    for ghz in grid:
        if results[ghz][0]:
            current.append(ghz)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    if not runs:
        print("no input frequency divides correctly", file=sys.stderr)
        return 1
    centre = fosc / 1e9 if fosc else None
    around = [run for run in runs if centre is not None and run[0] <= centre <= run[-1]]
    chosen = around[0] if around else max(runs, key=lambda run: run[-1] - run[0])
    low, high = chosen[0], chosen[-1]

    # bisect each edge that lies inside the sweep: (working, failing, {ghz: point()})
    def bisect(working, failing):
        found = {}
        for _ in range(EDGE_STEPS):
            middle = round((failing + working) / 2, 4)
            found[middle] = point(middle)
            if found[middle][0]:
                working = middle
            else:
                failing = middle
        return working, found

    edges = Jobs()
    below = [ghz for ghz in grid if ghz < low]
    if below:
        edges.add("low", lambda: bisect(low, below[-1]))
    above = [ghz for ghz in grid if ghz > high]
    if above:
        edges.add("high", lambda: bisect(high, above[0]))
    edges.run()
    if below:
        low, found = edges.result("low")
        results.update(found)
    if above:
        high, found = edges.result("high")
        results.update(found)

    working = [ghz for ghz in results if results[ghz][0] and low <= ghz <= high]
    print(f"fin_low_ghz = {low:.4g}")
    print(f"fin_high_ghz = {high:.4g}")
    print(f"swing_min_vppd = {min(results[ghz][1] for ghz in working):.4g}")
    if fosc:
        print(f"fosc_ghz = {fosc / 1e9:.4g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "divider bench", background=False)
