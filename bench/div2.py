"""Highest clock of the drawn divide-by-2 alone, on 100 MHz steps up from 1.8 GHz until a step fails."""

import sys
from pathlib import Path

import numpy as np

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(1, str(Path(__file__).resolve().parent))
from divider import (LAG_WINDOW, MEASURE_CYCLES, PERIOD_TOLERANCE, SETTLE_CYCLES, STEPS_PER_CYCLE,  # noqa: E402
                     ring_source, toggles)

from sim import spice  # noqa: E402
from sim.jobs import Jobs  # noqa: E402

START_GHZ = 1.8
STEP_GHZ = 0.1
LAST_GHZ = 6.0
# Every fourth step runs side by side, and the 100 MHz steps between the last passing and the first failing one
# are bisected, in about a third of a plain step-up's runs. This takes the latch to have one upper limit.
COARSE_EVERY = 4

VECTORS = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
LEAVES = ["blq_bias", "blq_lshift", "blq_vbck", "blq_s2c", "blq_s2cbias"]


def leaf_includes():
    """The schematic leaves around the drawn divider, as make netlists writes them."""
    lines = []
    for leaf in LEAVES:
        path = spice.ROOT / "build" / "netlist" / f"{leaf}.spice"
        if not path.is_file():
            raise spice.SimulationError(f"no netlist {path}; run make netlists")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


# The divider is clocked through blq_lshift itself (followers, cap_cmim coupling and rppd to VBCK and VBP), because
# that is its source in the macro and sets its swing and edges at each corner.
def deck(fin, output="div2.txt"):
    period = 1 / fin
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
    step = period / STEPS_PER_CYCLE
    return f"""drawn divide-by-2 at {fin / 1e9:.4g} GHz
{spice.includes()}
{leaf_includes()}
{spice.kit_cells()}

{ring_source(fin)}

* clock source, the drawn divider and its converters
xshift inp inn ckp ckn ckpl cknl vbck vbp ib_ef vdd25 0 blq_lshift
xvbck vbck vbp ib_div pd vdd12 0 blq_vbck
xdiv ckp ckn ckpl cknl ip in qp qn vdd12 0 blq_div2
xvcm vcm pd vref vdd12 0 blq_s2cbias
xconv_i ip in conv_i conv_ib vdd12 0 vcm pd blq_s2c
xconv_q qp qn conv_q conv_qb vdd12 0 vcm pd blq_s2c

* routes between the blocks, as in the quadrature path
xcw_ckp ckp 0 cparasitic c=4f
xcw_ckn ckn 0 cparasitic c=4f
xcw_ckpl ckpl 0 cparasitic c=4f
xcw_cknl cknl 0 cparasitic c=4f
xcw_vbck vbck 0 cparasitic c=5f
xcw_vbp vbp 0 cparasitic c=5f
xcw_ip ip 0 cparasitic c=10f
xcw_in in 0 cparasitic c=10f
xcw_qp qp 0 cparasitic c=10f
xcw_qn qn 0 cparasitic c=10f
xcw_vcm vcm 0 cparasitic c=10f
xcw_conv_i conv_i 0 cparasitic c=5f
xcw_conv_ib conv_ib 0 cparasitic c=5f
xcw_conv_q conv_q 0 cparasitic c=5f
xcw_conv_qb conv_qb 0 cparasitic c=5f

* mismatch stand-in that tips the latches off their balanced start
ikick 0 ip pwl(0 0 {0.2 * period} 0 {0.3 * period} 20u {0.5 * period} 20u {0.6 * period} 0)

.option method=trap
.control
set num_threads=1
tran {step} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {output} {' '.join(VECTORS)}
.endc
.end
"""


def divides(t, i, q, fin):
    """True when I and Q (differential) run at exactly fin/2, with Q a quarter output period behind I."""
    out_period = 2 / fin
    edges = []
    for signal in (i, q):
        found = toggles(t, signal, SETTLE_CYCLES / fin)
        if found is None or found.size < MEASURE_CYCLES // 2 - 1:
            return False
        if np.any(np.abs(np.diff(found) / out_period - 1) > PERIOD_TOLERANCE):
            return False
        edges.append(found)
    i_edges, q_edges = edges
    after = np.searchsorted(q_edges, i_edges, side="right")
    valid = after < q_edges.size
    lag = (q_edges[after[valid]] - i_edges[valid]) / out_period
    return lag.size > 0 and bool(np.all((lag > LAG_WINDOW[0]) & (lag < LAG_WINDOW[1])))


def highest(results):
    """Highest frequency up to which every step from the first passes, or None when the first fails."""
    best = None
    for ghz in sorted(results):
        if not results[ghz]:
            break
        best = ghz
    return best


def steps():
    count = int(round((LAST_GHZ - START_GHZ) / STEP_GHZ))
    return [round(START_GHZ + k * STEP_GHZ, 4) for k in range(count + 1)]


def coarse_steps():
    grid = steps()
    return sorted(set(grid[::COARSE_EVERY]) | {grid[-1]})


def run_step(folder, ghz):
    name = f"div2_{ghz:.1f}ghz"
    # each step writes its own data file, so that steps can run side by side in one folder
    spice.run(deck(ghz * 1e9, f"{name}.txt"), folder, name, outputs=[f"{name}.txt"])
    data = spice.table(folder / f"{name}.txt")
    missing = [vector for vector in VECTORS if vector not in data]
    if missing:
        raise spice.SimulationError(f"{name}: no {missing[0]} in the data")
    passed = divides(data["time"], data["v(ip)"] - data["v(in)"], data["v(qp)"] - data["v(qn)"], ghz * 1e9)
    print(f"{ghz:.1f} GHz {'divides' if passed else 'fails'}", file=sys.stderr)
    return passed


def main():
    folder = spice.run_folder()
    jobs = Jobs()
    for ghz in coarse_steps():
        jobs.add(ghz, lambda ghz=ghz: run_step(folder, ghz))
    jobs.run()
    results = {ghz: jobs.result(ghz) for ghz in coarse_steps()}

    # bisect the 100 MHz steps between the last passing coarse step and the first failing one
    grid = steps()
    best = highest(results)
    failing = [ghz for ghz in sorted(results) if not results[ghz]]
    if best is not None and failing:
        low, high = grid.index(best), grid.index(failing[0])
        while high - low > 1:
            middle = (low + high) // 2
            results[grid[middle]] = run_step(folder, grid[middle])
            low, high = (middle, high) if results[grid[middle]] else (low, middle)
        best = highest(results)

    if best is None:
        print(f"the divider fails at {START_GHZ} GHz", file=sys.stderr)
        best = 0.0
    elif best == grid[-1]:
        print(f"the divider still divides at the last step, {LAST_GHZ} GHz", file=sys.stderr)
    print(f"fin_high_ghz = {best:.4g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "div2 bench", background=False)
