"""Loop benches: the blocks measured once at the corner, then the z-domain model (--mode model) or the loop runs."""

import argparse
import math
import os
import resource
import sys
import time
from functools import partial
from pathlib import Path

import numpy as np

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(1, str(Path(__file__).resolve().parent))

import blocks as block_bench  # noqa: E402
import loop as loop_bench  # noqa: E402
from model import loop, noise, startup  # noqa: E402
from sim import spice  # noqa: E402
from sim.jobs import run_in_background  # noqa: E402


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def show(name, value):
    print(f"{name} = {value:.6g}")


# A fault's rerun of the model bench runs two corners at once on 8 cores, then the third alone on all of them.
MODEL_WORKERS = min(8, block_bench.CORES)


def block_jobs(folder, workers=block_bench.WORKERS):
    """The corner's block measurements as jobs, 'blocks' giving the Blocks."""
    jobs = block_bench.Jobs(workers)
    vdd, vdd_ring = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_RING"])
    block_bench.add_block_jobs(jobs, folder, os.environ["SIGNOFF_CORNER"], vdd, vdd_ring)
    return jobs


def run_jobs(jobs, folder):
    """Run the bench's jobs and print how they went, with each job's seconds in jobs.csv."""
    jobs.run()
    jobs.write_times(folder / "jobs.csv")
    name, seconds = jobs.slowest()
    print(f"# slowest job: {name}, {seconds:.0f} s")
    show("workers", jobs.workers)
    show("slowest_job_s", seconds)
    return jobs


def record_blocks(measured, folder):
    block_bench.write_ring_table(measured, folder / "ring_table.csv")
    block_bench.save_blocks(measured, folder / "blocks.json")
    for name, value in block_bench.block_figures(measured):
        show(name, value)
    return measured


def lock_time(folder, measured, drift):
    """The start-up model's lock time and temperature holds (startup.lock_time_us) on the corner's blocks."""
    block_bench.write_ring_table(measured, folder / "ring_table.csv")
    ring_table = startup.RingTable.from_csv(folder / "ring_table.csv")
    scales = [startup.measured_scales(ring_table, drift["vctrl"], drift[end]) for end in ("cold", "hot")]
    return startup.lock_time_us(ring_table, loop_for=measured.loop_for, scales=scales)


def model_jobs(folder):
    """Blocks, the jitter estimate, the drift points and the lock time, all run side by side: (Blocks, jobs).

    The lock time is about two minutes of Python, so it runs beside the noise decks rather than after them.
    """
    jobs = block_jobs(folder, MODEL_WORKERS)
    noise.add_jobs(jobs, folder)
    block_bench.add_drift_jobs(jobs, folder, urgency=block_bench.SOON)
    jobs.add("lock_time", partial(lock_time, folder), needs=["blocks", "drift"], urgency=block_bench.SOON)
    run_jobs(jobs, folder)
    return record_blocks(jobs.result("blocks"), folder), jobs


def loop_jobs(folder):
    """The two-run form beside the blocks that its model needs at the lock band: VMID from band 3's pump deck up to
    the pump's enable, the lock band's own pump run, and the filter and V-to-I small signal. Returns (run_loop()'s values, the lock band's
    PumpCurve, the small signal)."""
    jobs = block_bench.Jobs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    jobs.add("vmid", partial(block_bench.measure_vmid, folder / "vmid", 3, vdd), urgency=block_bench.URGENT)
    loop_bench.add_jobs(jobs, folder, os.environ, lock_needs=("vmid",))
    jobs.add("pump_lock", lambda point: block_bench.measure_pump(folder / f"pump_b{point[0]}", point[0], vdd),
             needs=["loop_lock"], urgency=block_bench.SOON)
    jobs.add("small_signal", partial(block_bench.measure_small_signal, folder / "small_signal"),
             urgency=block_bench.SOON)
    run_jobs(jobs, folder)
    return jobs.result("loop"), jobs.result("pump_lock"), jobs.result("small_signal")


# model

def lock_table(measured):
    """Bandwidth and phase margin at every lock point within 0.30 to 0.80 V, and the sequencer's band for each N."""
    reachable, chosen = measured.lock_points()
    table = []
    for band, n in reachable:
        parameters = measured.loop_for(band, n)
        table.append({"band": band, "n": n, "vctrl": measured.lock_point(band, n)[0], "kvco": parameters.kvco,
                      "icp": parameters.icp, "bw": loop.bandwidth_hz(parameters),
                      "pm": loop.phase_margin_deg(parameters), "chosen": chosen[n] == band})
    return table, chosen


def worst(table):
    if not table:
        raise block_bench.BlockError("no band reaches any N x f_ref within the control range")
    low = min(table, key=lambda row: row["bw"])
    high = max(table, key=lambda row: row["bw"])
    margin = min(table, key=lambda row: row["pm"])
    return low, high, margin


def hold_outcome(hold):
    """One line on a loop calibrated at one temperature end and held at the other."""
    if not hold["calibrated"]:
        return f"{hold['case']}: no lock at {hold['start_c']} C (band {hold['band']})"
    if hold["held"]:
        state = "held"
    else:
        state = f"lost at {hold['lost_at_share_of_ramp']:.3f} of the ramp"
    return (f"{hold['case']}: band {hold['band']}, {state}, VCTRL {hold['vctrl_start']:.3f} V to "
            f"{hold['vctrl_end']:.3f} V (range {hold['vctrl_low']:.3f} to {hold['vctrl_high']:.3f} V), "
            f"N x 100 MHz {hold['margin_pct']:+.2f}% inside the band at {hold['end_c']} C, "
            f"lock {hold['lock_time_us']:.2f} us")


def model_mode(folder):
    started = cpu_seconds()
    measured, jobs = model_jobs(folder)
    table, chosen = lock_table(measured)

    with open(folder / "lock_points.csv", "w") as handle:
        handle.write("band,n,vctrl,kvco_ghz_v,icp_ua,bandwidth_mhz,phase_margin_deg,chosen\n")
        for row in table:
            handle.write(f"{row['band']},{row['n']},{row['vctrl']:.4f},{row['kvco'] / 1e9:.4f},{row['icp'] * 1e6:.3f},"
                         f"{row['bw'] / 1e6:.4f},{row['pm']:.3f},{int(row['chosen'])}\n")

    low, high, margin = worst(table)
    show("bw_min_mhz", low["bw"] / 1e6)
    show("bw_max_mhz", high["bw"] / 1e6)
    show("pm_min_deg", margin["pm"])
    show("bw_min_band", low["band"])
    show("bw_min_n", low["n"])
    show("bw_max_band", high["band"])
    show("bw_max_n", high["n"])
    show("pm_min_band", margin["band"])
    show("pm_min_n", margin["n"])
    show("lock_points", len(table))
    show("ratios_unreached", sum(1 for n in block_bench.RATIOS if not any(row["n"] == n for row in table)))

    # the sequencer's own choice, which must reach its N
    picked = [row for row in table if row["chosen"]]
    show("chosen_unreachable", sum(1 for n, band in chosen.items() if not any(r["n"] == n for r in picked)))
    if picked:
        low, high, margin = worst(picked)
        show("bw_min_chosen_mhz", low["bw"] / 1e6)
        show("bw_max_chosen_mhz", high["bw"] / 1e6)
        show("pm_min_chosen_deg", margin["pm"])

    # A row whose model is missing, fails or finds no lock prints no figure, so signoff fails that row alone.
    try:
        result = jobs.result("jitter")
        show("jitter_ps", result["jitter_ps"])
        for name, value in result.items():
            if name != "jitter_ps" and isinstance(value, (int, float)) and math.isfinite(value):
                show(f"jitter_{name}", value)
    except Exception as failure:  # noqa: BLE001 (reported, and the row gets no figure)
        print(f"jitter: {type(failure).__name__}: {failure}", file=sys.stderr)

    # each band at -40 and 125 C, for the loops calibrated at one end and held at the other (ratios fitted over band)
    drift = jobs.result("drift")
    show("drift_fit_residual_pct", 100 * drift["fit_residual"])
    with open(folder / "ring_drift.csv", "w") as handle:
        handle.write("band,vctrl,cold_ratio,hot_ratio,drift_pct\n")
        for band in block_bench.BANDS:
            for k, vctrl in enumerate(drift["vctrl"]):
                handle.write(f"{band},{vctrl:.3f},{drift['cold'][band][k]:.5f},{drift['hot'][band][k]:.5f},"
                             f"{drift['drift'][band][k]:.4f}\n")
                show(f"drift_b{band}_v{vctrl * 1000:.0f}_pct", drift["drift"][band][k])

    try:
        result = jobs.result("lock_time")
        holds = result["temperature_hold"]
        show("temperature_hold_lost", sum(1 for hold in holds if not hold["held"]))
        for hold in holds:
            print(f"# {hold_outcome(hold)}")
        show("lock_failed_cases", len(result["failed"]))
        if result["failed"]:
            print(f"lock time: no lock in {', '.join(result['failed'])}", file=sys.stderr)
        else:
            show("lock_time_us", result["lock_time_us"])
    except Exception as failure:  # noqa: BLE001 (reported, and the row gets no figure)
        print(f"lock time: {type(failure).__name__}: {failure}", file=sys.stderr)

    show("cpu_s", cpu_seconds() - started)


# loop runs

def loop_mode(folder, run="two"):
    started = cpu_seconds()
    if run == "full":
        # the whole transistor loop stands alone, and the model comparison stays with the two-run form
        for name, value in loop_bench.full_run(folder, os.environ).items():
            if np.ndim(value) == 0 and math.isfinite(value):
                show(name, value)
        return
    values, pump, small = loop_jobs(folder)

    # A detector with a dead zone has no gain at the lock point, so the model is undefined there. The transistor
    # figures still stand, and model_error_pct is left out, which fails its row.
    try:
        parameters = loop.LoopParameters(icp=pump.gain, r1=small["r1"], c1=small["c1"], c2=small["c2"],
                                         kvco=1e9 * values["kvco_ghz_v"], n=loop_bench.Divide(loop_bench.N_SEL).ratio,
                                         f_ref=block_bench.F_REF, vtoi_pole_hz=small["vtoi_pole_hz"])
    except ValueError as failure:
        print(f"model comparison not made: {failure}", file=sys.stderr)
    else:
        values.update(loop_bench.model_agreement(values, parameters, block_bench.centred_charge_curve(pump)))
        values["model_icp_ua"] = 1e6 * parameters.icp
    for name, value in block_bench.pump_curve_figures(pump):
        values[f"lock_band_{name}"] = value
    values.update({"r1_kohm": small["r1"] / 1e3, "c1_pf": small["c1"] * 1e12, "c2_pf": small["c2"] * 1e12,
                   "vtoi_pole_mhz": small["vtoi_pole_hz"] / 1e6})

    for name, value in values.items():
        if isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value):
            show(name, value)
    show("bench_cpu_s", cpu_seconds() - started)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=("model", "loop"), required=True)
    parser.add_argument("--run", choices=("two", "full"), default="two",
                        help="loop mode: the settling run and ten transistor cycles, or the whole 1 us transistor loop")
    arguments = parser.parse_args()
    folder = spice.run_folder()
    wall = time.time()
    if arguments.mode == "model":
        run_in_background()
        model_mode(folder)
    else:
        loop_mode(folder, arguments.run)
    show("wall_s", time.time() - wall)


if __name__ == "__main__":
    spice.bench_main(main, "pll bench", background=False)
