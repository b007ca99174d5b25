"""Feedback divider and ratio prescaler: exact periods at every n_sel, at the highest input that the band search can
give, and how far above it each still counts."""

import os
import sys
from pathlib import Path

import numpy as np

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, spice  # noqa: E402
from sim.jobs import Jobs  # noqa: E402

N_SEL = range(5)
BASE_RATIO = 12

# Highest TSPC input of the band search: band 7 at VMID halved, from the ring bench on the schematic (tt 3.87 GHz,
# ff_cold about 5.6 GHz at the ring). ss_hot is held to the architecture's 2.0 GHz, above its band 7.
SEARCH_MAX_GHZ = {"tt": 1.95, "ss_hot": 2.0, "ff_cold": 2.8}
# crossings and other corners take the fastest case
DEFAULT_MAX_GHZ = 2.8

SETTLE_PERIODS = 2
MEASURE_PERIODS = 4
STEPS_PER_CYCLE = 25
EDGE = 40e-12
RATIO_TOLERANCE = 0.25

# Input range above the check frequency, at the all-divide-by-3 setting and at one with a mode change each period
SWEEP_N_SEL = (0, 3)
SWEEP_STEP = 1.25
SWEEP_LIMIT_GHZ = 6.0
BISECT_STEPS = 2


def deck(fin, n_sel, name="tspc"):
    period = 1 / fin
    ratio = BASE_RATIO + n_sel
    # one period more than measured, since the settling cut-off can fall just after an output edge
    stop = (SETTLE_PERIODS + MEASURE_PERIODS + 1.2) * ratio * period
    step = period / STEPS_PER_CYCLE
    bits = "\n".join(f"vs{k} s{k} 0 {{vdd*{(n_sel >> k) & 1}}}" for k in range(3))
    return f"""TSPC divider, n_sel {n_sel}, input {fin / 1e9:.4g} GHz
{spice.includes()}
{spice.kit_cells()}

vdd vdd 0 {{vdd}}
{bits}

* CLK_I as a CMOS clock with real edges into the feedback tap, as in the quadrature path
vclk source 0 pulse(0 {{vdd}} {period / 4} {EDGE} {EDGE} {period / 2 - EDGE} {period})
rclk source clk_i 100
xcw_clk_i clk_i 0 cparasitic c=10f
xtap fbclk clk_i vdd 0 sg13g2_buf_4
xcw_fbclk fbclk 0 cparasitic c=10f

xtspc fbclk s0 s1 s2 fb vdd 0 blq_tspc

* the detector's feedback input and its wires
xcw_fb fb 0 cparasitic c=15f
xload fb_n fb vdd 0 sg13g2_inv_1

.option method=trap rshunt=1e10
.control
set num_threads=1
tran {step:.4e} {stop:.4e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(fbclk) v(fb)
.endc
.end
"""


RATIO = 16


def ratio_deck(fin, name):
    """The ratio prescaler behind its tap on CLK_Q, into the logic's clock pin."""
    period = 1 / fin
    stop = (SETTLE_PERIODS + MEASURE_PERIODS + 1.2) * RATIO * period
    step = period / STEPS_PER_CYCLE
    return f"""ratio prescaler, input {fin / 1e9:.4g} GHz
{spice.includes()}
{spice.kit_cells()}

vdd vdd 0 {{vdd}}

vclk source 0 pulse(0 {{vdd}} {period / 4} {EDGE} {EDGE} {period / 2 - EDGE} {period})
rclk source clk_q 100
xcw_clk_q clk_q 0 cparasitic c=10f
xtap qtap clk_q vdd 0 sg13g2_buf_4
xcw_qtap qtap 0 cparasitic c=10f

xratio qtap rck vdd 0 blq_ratio

* the logic's clock pin and its wire
xcw_rck rck 0 cparasitic c=15f
xload rck_n rck vdd 0 sg13g2_inv_1

.option method=trap rshunt=1e10
.control
set num_threads=1
tran {step:.4e} {stop:.4e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(qtap) v(rck)
.endc
.end
"""


def period_errors(t, clock, output, ratio, vdd, settle_periods=SETTLE_PERIODS, periods=MEASURE_PERIODS):
    """Output periods after the settling ones whose length is not exactly ratio input periods, plus missing ones."""
    level = vdd / 2
    clock_edges = measure.crossings(t, clock, level)
    if clock_edges.size < 3:
        raise measure.MeasureError("the input clock does not toggle")
    input_period = np.median(np.diff(clock_edges))
    output_edges = measure.crossings(t, output, level)
    output_edges = output_edges[output_edges >= settle_periods * ratio * input_period]
    lengths = np.diff(output_edges) / input_period
    wrong = int(np.sum(np.abs(lengths - ratio) > RATIO_TOLERANCE))
    missing = max(0, periods - lengths.size)
    return wrong + missing, lengths


def check(folder, fin, n_sel, vdd):
    name = f"tspc_n{n_sel}_{fin / 1e9:.4f}ghz"
    # each run writes its own data file, so that the settings can run side by side in one folder
    spice.run(deck(fin, n_sel, name), folder, name, outputs=[f"{name}.txt"])
    data = spice.table(folder / f"{name}.txt")
    errors, lengths = period_errors(data["time"], data["v(fbclk)"], data["v(fb)"], BASE_RATIO + n_sel, vdd)
    return errors, lengths


def ratio_check(folder, fin, vdd, report=False):
    name = f"ratio_{fin / 1e9:.4f}ghz"
    spice.run(ratio_deck(fin, name), folder, name, outputs=[f"{name}.txt"])
    data = spice.table(folder / f"{name}.txt")
    errors, lengths = period_errors(data["time"], data["v(qtap)"], data["v(rck)"], RATIO, vdd)
    if report:
        shown = " ".join(f"{length:.2f}" for length in lengths)
        print(f"# ratio prescaler at {fin / 1e9:.4g} GHz: periods of {shown} input cycles, {errors} wrong or missing")
    return errors


def highest_input(fin, counts):
    """Highest input that still counts exactly, stepping up from fin (which counted) and then bisecting."""
    working, failing, trial = fin, None, fin * SWEEP_STEP
    while trial <= SWEEP_LIMIT_GHZ * 1e9:
        if counts(trial):
            failing = trial
            break
        working, trial = trial, trial * SWEEP_STEP
    if failing:
        for _ in range(BISECT_STEPS):
            middle = (working + failing) / 2
            if counts(middle):
                failing = middle
            else:
                working = middle
    return working


def all_counts(folder, fin, vdd, report=False, settings=N_SEL):
    jobs = Jobs()
    for n_sel in settings:
        jobs.add(n_sel, lambda n_sel=n_sel: check(folder, fin, n_sel, vdd))
    jobs.run()
    total = 0
    for n_sel in settings:
        errors, lengths = jobs.result(n_sel)
        total += errors
        if report:
            shown = " ".join(f"{length:.2f}" for length in lengths)
            print(f"# n_sel {n_sel} at {fin / 1e9:.4g} GHz: periods of {shown} input cycles, {errors} wrong or missing")
    return total


def main():
    folder = spice.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    fin = SEARCH_MAX_GHZ.get(corner, DEFAULT_MAX_GHZ) * 1e9

    # the feedback divider and the ratio prescaler side by side
    jobs = Jobs(2)
    jobs.add("tspc", lambda: tspc_figures(folder, fin, vdd))
    jobs.add("ratio", lambda: ratio_figures(folder, fin, vdd))
    jobs.run()
    for name, value in jobs.result("tspc") + jobs.result("ratio"):
        print(f"{name} = {value}")
    return 0


def tspc_figures(folder, fin, vdd):
    errors = all_counts(folder, fin, vdd, report=True)
    figures = [("fin_check_ghz", f"{fin / 1e9:.4g}"), ("count_errors", errors)]
    if errors == 0:
        working = highest_input(fin, lambda trial: all_counts(folder, trial, vdd, settings=SWEEP_N_SEL))
        figures.append(("fin_max_ghz", f"{working / 1e9:.4g}"))
    return figures


def ratio_figures(folder, fin, vdd):
    errors = ratio_check(folder, fin, vdd, report=True)
    figures = [("ratio_count_errors", errors)]
    if errors == 0:
        working = highest_input(fin, lambda trial: ratio_check(folder, trial, vdd))
        figures.append(("ratio_fin_max_ghz", f"{working / 1e9:.4g}"))
    return figures


if __name__ == "__main__":
    spice.bench_main(main, "tspc bench")
