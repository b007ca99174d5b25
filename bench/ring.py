"""Ring oscillator bands: every band at five control voltages, loaded by the level shifter and divider."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, spice  # noqa: E402
from sim.jobs import URGENT, Jobs  # noqa: E402

BANDS = range(8)
VCTRL = (0.30, 0.425, 0.55, 0.675, 0.80)
KVCO_POINTS = (1, 3)

START = 1.2e-9
CYCLES = 10
STEPS_PER_CYCLE = 60

# Drift of a calibrated band over the temperature range, at the corner's process and supplies. The overlap must
# cover twice the drift plus one count of the band search (1.6%), since a target between two bands keeps half.
TEMPERATURES = (-40, 125)
COUNT_PCT = 1.6

# Lowest credible frequency at a point, for the length of its run: band 0 at 0.30 V never runs below FIRST_GUESS at
# any corner, and each band and the tuning range add at least BAND_STEP and TUNING_FLOOR, so every window holds its
# cycles. Where a point has run, the next one takes GUESS_MARGIN of its frequency, and a drift point that margin
# twice.
FIRST_GUESS = 1.2e9
BAND_STEP = 1.08
TUNING_FLOOR = 0.15
GUESS_MARGIN = 0.85

# bias currents that blq_bias sinks, or ideal sinks until it is in the netlist
IDEAL_BIAS = """iring ib_ring 0 10u
ief ib_ef 0 10u
idiv ib_div 0 10u"""
CELL_BIAS = """iref vdd12 iref 10u
xbias iref 0 vmid vlow vhigh ib_ring ib_ef ib_div ib_cp vdd12 vdd25 0 blq_bias
xcp_stand_in ib_cp ib_cp vdd12 vdd12 sg13_lv_pmos w=2u l=0.5u ng=1 m=1"""


def bias_lines():
    with open(os.environ["SIGNOFF_NETLIST"]) as netlist:
        has_bias = any(line.lower().startswith(".subckt blq_bias ") for line in netlist)
    return CELL_BIAS if has_bias else IDEAL_BIAS


def guess(band, vctrl):
    """Lowest credible frequency of a band at vctrl, before any point of it has run."""
    return FIRST_GUESS * BAND_STEP ** band * (1 + TUNING_FLOOR * (vctrl - VCTRL[0]) / (VCTRL[-1] - VCTRL[0]))


def deck(band, vctrl, f_guess, bias, temp=None, output="ring.dat"):
    period = 1 / f_guess
    stop = START + (CYCLES + 1.5) * period
    step = period / STEPS_PER_CYCLE
    bits = "\n".join(f"vb{k} b{k} 0 {{vdd*{(band >> k) & 1}}}" for k in range(3))
    return f"""ring band {band} at VCTRL {vctrl:.3f} V
{spice.includes("blq_ring")}
{f".temp {temp}" if temp is not None else ""}

vdd12 vdd12 0 {{vdd}}
vdd25 vdd25 0 {{vdd_ring}}
vctrl vctrl 0 {vctrl}
{bits}
{bias}

xring vctrl b0 b1 b2 outp outn ib_ring vdd12 vdd25 0 blq_ring

* loads as in the macro
xcw_outp outp 0 cparasitic c=10f
xcw_outn outn 0 cparasitic c=10f
xshift outp outn ckp ckn ckpl cknl vbck vbp ib_ef vdd25 0 blq_lshift
xvbck vbck vbp ib_div 0 vdd12 0 blq_vbck
xdiv ckp ckn ckpl cknl ip in qp qn vdd12 0 blq_div2
xcw_ip ip 0 cparasitic c=10f
xcw_in in 0 cparasitic c=10f
xcw_qp qp 0 cparasitic c=10f
xcw_qn qn 0 cparasitic c=10f

* start-up kick into one ring node
ikick 0 xring.p1 pulse(0 0.5m 0 20p 20p 100p 1)

* operating-point hints, which only speed up convergence
.nodeset v(xring.vpg)=1.0 v(xring.vbt)=1.1

.option method=trap
.control
tran {step:.4e} {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata {output} v(outp) v(outn) v(xring.vpg)
.endc
.end
"""


def point(folder, band, vctrl, f_guess, bias, temp=None):
    label = point_name(band, vctrl, temp)
    # each point writes its own data file, so that points can run side by side in one folder
    spice.run(deck(band, vctrl, f_guess, bias, temp, f"{label}.dat"), folder, label, outputs=[f"{label}.dat"],
              shared=True)
    data = spice.table(folder / f"{label}.dat")
    t, v = data["time"], data["v(outp)"] - data["v(outn)"]
    rises = measure.crossings(t, v, 0.0)
    rises = rises[rises >= START]
    if rises.size < CYCLES + 1:
        raise measure.MeasureError(f"{label}: {rises.size - 1} cycles after start-up, fewer than {CYCLES}")
    window = t >= rises[0]
    vpg = float(np.trapezoid(data["v(xring.vpg)"][window], t[window]) / (t[-1] - t[window][0]))
    return measure.frequency(t, v, 0.0, skip=START), v[window].max() - v[window].min(), vpg


def overlap_min(table):
    return min((table[band][-1] - table[band + 1][0]) / table[band + 1][0] for band in BANDS[:-1])


def figures(table):
    lowest = min(table[band][0] for band in BANDS)
    highest = max(table[band][-1] for band in BANDS)
    tunings = [table[band][-1] / table[band][0] - 1 for band in BANDS]
    low, high = KVCO_POINTS
    kvco = [(table[band][high] - table[band][low]) / (VCTRL[high] - VCTRL[low]) for band in BANDS]
    lines = [f"f_low_ghz = {lowest / 1e9:.4f}",
             f"f_high_ghz = {highest / 1e9:.4f}",
             f"overlap_min_pct = {100 * overlap_min(table):.3f}",
             f"tuning_min_pct = {100 * min(tunings):.3f}"]
    lines += [f"kvco_band{band}_ghz_v = {kvco[band] / 1e9:.4f}" for band in BANDS]
    return lines


def point_name(band, vctrl, temp=None):
    return f"ring_b{band}_v{vctrl * 1000:.0f}" + (f"_t{temp}" if temp is not None else "")


def add_point_jobs(jobs, folder, bias, urgency=URGENT):
    """A job for every point at the corner, named by point_name(). Each run's time step follows the point before
    it, as a chain from band 0 at 0.30 V, so a point runs once the one it follows has."""

    def run(band, vctrl):
        return lambda before=None: point(folder, band, vctrl, GUESS_MARGIN * before[0] if before else FIRST_GUESS, bias)

    for band in BANDS:
        below = [point_name(band - 1, VCTRL[0])] if band else []
        jobs.add(point_name(band, VCTRL[0]), run(band, VCTRL[0]), needs=below, urgency=urgency)
        for before, vctrl in zip(VCTRL, VCTRL[1:]):
            jobs.add(point_name(band, vctrl), run(band, vctrl), needs=[point_name(band, before)], urgency=urgency)
    return [point_name(band, vctrl) for band in BANDS for vctrl in VCTRL]


def drift_point(folder, band, vctrl, temp, bias, lowest):
    """A point at one temperature end, with the time step set by its band's lowest point at the corner."""
    return point(folder, band, vctrl, GUESS_MARGIN ** 2 * lowest[0], bias, temp)


def main():
    """Every point at the corner, and the middle of each band at both temperature ends, side by side in one folder.
    The model bench runs the same decks, so at a corner each runs once."""
    folder = spice.run_folder()
    bias = bias_lines()
    middle = VCTRL.index(0.55)

    jobs = Jobs()
    add_point_jobs(jobs, folder, bias)
    for band in BANDS:
        for temp in TEMPERATURES:
            jobs.add(point_name(band, VCTRL[middle], temp),
                     lambda lowest, band=band, temp=temp: drift_point(folder, band, VCTRL[middle], temp, bias, lowest),
                     needs=[point_name(band, VCTRL[0])])
    jobs.run()
    jobs.write_times(folder / "jobs.csv")

    table, swings = {}, []
    for band in BANDS:
        found = [jobs.result(point_name(band, vctrl)) for vctrl in VCTRL]
        table[band] = [frequency for frequency, _, _ in found]
        swings += [swing for _, swing, _ in found]

    with open(folder / "ring_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "frequency"])
        for band in BANDS:
            for vctrl, frequency in zip(VCTRL, table[band]):
                writer.writerow([band, f"{vctrl:.3f}", f"{frequency:.6e}"])

    drifts = []
    for band in BANDS:
        cold, hot = (jobs.result(point_name(band, VCTRL[middle], temp))[0] for temp in TEMPERATURES)
        drifts.append(100 * abs(hot - cold) / table[band][middle])

    print("\n".join(figures(table)))
    print(f"swing_min_vppd = {min(swings):.4f}")
    print(f"drift_max_pct = {max(drifts):.3f}")
    print(f"drift_margin_pct = {100 * overlap_min(table) - 2 * (max(drifts) + COUNT_PCT):.3f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "ring bench", background=False)
