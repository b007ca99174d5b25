"""Pump current per band, UP/DN mismatch over the control range, the first cycle after enable and the static phase offset."""

import numpy as np
import sys
from pathlib import Path

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, spice  # noqa: E402
from sim.jobs import Jobs  # noqa: E402

BANDS = range(8)
VCTRL_RANGE = (0.30, 0.80)
VCTRL_STEP = 0.05
VMID = 0.55

# the band law as drawn: 48 units plus the band code, against 51 units in the reference diode
LAW_BASE = 48

# enable transient: reference edges every 10 ns from 2 ns, the pump enabled half a period after the first
PERIOD = 10e-9
FIRST_EDGE = 2e-9
ENABLE = 7e-9
CYCLES = 3
LAGS = (400e-12, -400e-12)
TRAN_STEP = 2e-12
ENABLE_BAND = 3

BIAS = """iref{n} vdd iref{n} 10u
xbias{n} iref{n} 0 vmid{n} vlow{n} vhigh{n} ib_ring{n} ib_ef{n} ib_div{n} ib_cp{n} vdd vdd25 0 blq_bias
rring{n} vdd25 ib_ring{n} 40k
rfollow{n} vdd25 ib_ef{n} 40k
rdiv{n} vdd ib_div{n} 40k"""


def law(band):
    return (LAW_BASE + band) / (LAW_BASE + ENABLE_BAND)


def dc_deck(band):
    bits = "\n".join(f"vb{k} b{k} 0 {{vdd*{(band >> k) & 1}}}" for k in range(3))
    return f"""pump current against VCTRL, band {band}
{spice.includes()}
{spice.kit_cells()}

vdd vdd 0 {{vdd}}
vdd25 vdd25 0 {{vdd_ring}}
vhigh high 0 {{vdd}}
{bits}
{BIAS.format(n=1)}
{BIAS.format(n=2)}

* one pump held in UP, the other in DN, both enabled and on one control voltage
xup high 0 0 high b0 b1 b2 high ib_cp1 out_up vdd 0 blq_cp
xdn 0 high high 0 b0 b1 b2 high ib_cp2 out_dn vdd 0 blq_cp
vctrl vctrl 0 {VMID}
vup out_up vctrl 0
vdn vctrl out_dn 0

.control
set num_threads=1
dc vctrl {VCTRL_RANGE[0]} {VCTRL_RANGE[1] + VCTRL_STEP / 2} {VCTRL_STEP}
set wr_singlescale
set wr_vecnames
wrdata pump_dc.txt i(vup) i(vdn)
.endc
.end
"""


def enable_deck(lag, output="pump_enable.txt"):
    stop = ENABLE + (CYCLES + 0.5) * PERIOD
    bits = "\n".join(f"vb{k} b{k} 0 {{vdd*{(ENABLE_BAND >> k) & 1}}}" for k in range(3))
    return f"""pump enable, feedback {lag * 1e12:+.0f} ps after the reference
{spice.includes()}
{spice.kit_cells()}

vdd vdd 0 {{vdd}}
vdd25 vdd25 0 {{vdd_ring}}
{bits}
{BIAS.format(n=1)}

* reference and feedback through kit drivers
vrs rs 0 pulse(0 {{vdd}} {FIRST_EDGE} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
vfs fs 0 pulse(0 {{vdd}} {FIRST_EDGE + lag} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
rrs rs rin 100
rfs fs fin 100
xrdrv ref rin vdd 0 sg13g2_buf_2
xfdrv fb fin vdd 0 sg13g2_buf_2

xpfd ref fb up upb dn dnb vdd 0 blq_pfd
ven en 0 pwl(0 0 {ENABLE} 0 {ENABLE + 50e-12} {{vdd}})
xcp up upb dn dnb b0 b1 b2 en ib_cp1 out vdd 0 blq_cp

* the filter as the next stage, preset off, starting at VMID; the meter reads the pump's current
vmeter out vctrl 0
xlpf vctrl vpre vpre vpre 0 vdd 0 0 vdd 0 blq_lpf
vpre vpre 0 {VMID}
.ic v(vctrl)={VMID} v(xlpf.nint)={VMID}

.option method=trap
.control
set num_threads=1
tran {TRAN_STEP} {stop} 0 {TRAN_STEP}
set wr_singlescale
set wr_vecnames
wrdata {output} i(vmeter)
.endc
.end
"""


def mismatch_pct(up, down):
    """Largest |Iup - Idn| over their mean, in percent."""
    up, down = np.abs(np.asarray(up, dtype=float)), np.abs(np.asarray(down, dtype=float))
    if up.shape != down.shape or up.size == 0:
        raise measure.MeasureError("UP and DN sweeps differ in length or are empty")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))) or np.any(up + down <= 0):
        raise measure.MeasureError("a pump current is not finite or both are zero")
    return float(np.max(200 * np.abs(up - down) / (up + down)))


def cycle_charges(t, current, starts, period):
    """Charge in each window [start, start + period)."""
    t, current = measure._checked(t, current)
    charges = []
    for start in starts:
        if start < t[0] or start + period > t[-1]:
            raise measure.MeasureError(f"window at {start:g} s lies outside the run")
        window = (t >= start) & (t <= start + period)
        charges.append(np.trapezoid(current[window], t[window]))
    return np.array(charges)


def first_cycle_error_pct(charges):
    """Charge of the first cycle after enable against the last, in percent of the last."""
    charges = np.asarray(charges, dtype=float)
    if charges.size < 2 or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("fewer than two cycle charges")
    if abs(charges[-1]) < 1e-16:
        raise measure.MeasureError("the settled cycle carries no charge")
    return float(100 * abs(charges[0] - charges[-1]) / abs(charges[-1]))


def offset_ps(settled):
    """Feedback delay at which the settled charge per cycle crosses zero, in ps.

    settled maps each lag (feedback after reference, s) to its settled charge per cycle; the
    pump gain is the slope between the two outer lags, and the zero-lag charge sets the offset.
    """
    if 0.0 not in settled or len(settled) < 3:
        raise measure.MeasureError("the offset needs the zero-lag charge and two others")
    values = np.array([settled[lag] for lag in sorted(settled)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a settled charge is not finite")
    low, high = min(settled), max(settled)
    slope = (settled[high] - settled[low]) / (high - low)
    if not slope > 0:
        raise measure.MeasureError("the settled charge does not rise with the feedback delay")
    return float(-settled[0.0] / slope * 1e12)


def main():
    folder = spice.run_folder()

    icp = {}
    mismatch = 0.0
    for band in BANDS:
        name = f"pump_dc_b{band}"
        spice.run(dc_deck(band), folder, name, outputs=["pump_dc.txt"])
        data = spice.table(folder / "pump_dc.txt")
        (folder / "pump_dc.txt").rename(folder / f"{name}.txt")
        vctrl, up, down = data["v-sweep"], data["i(vup)"], data["i(vdn)"]
        if vctrl.size < 3 or np.any(up <= 0) or np.any(down <= 0):
            raise spice.SimulationError(f"{name}: a pump direction gives no current; see {folder / name}.log")
        mismatch = max(mismatch, mismatch_pct(up, down))
        middle = int(np.argmin(np.abs(vctrl - VMID)))
        icp[band] = (up[middle] + down[middle]) / 2

    law_error = max(abs(icp[band] / icp[ENABLE_BAND] / law(band) - 1) * 100 for band in BANDS)
    for band in BANDS:
        print(f"icp_band{band}_ua = {icp[band] * 1e6:.4g}")
    print(f"mismatch_max_pct = {mismatch:.4g}")
    print(f"law_error_pct = {law_error:.4g}")

    worst = 0.0
    settled = {}
    starts = [ENABLE + (k + 0.5) * PERIOD for k in range(CYCLES)]

    def enable_run(lag):
        name = f"pump_enable_{lag * 1e12:+.0f}ps"
        spice.run(enable_deck(lag, f"{name}.txt"), folder, name, outputs=[f"{name}.txt"])
        return name, spice.table(folder / f"{name}.txt")

    # the enable runs side by side, each writing its own data file
    jobs = Jobs()
    for lag in LAGS + (0.0,):
        jobs.add(lag, lambda lag=lag: enable_run(lag))
    jobs.run()
    for lag in LAGS + (0.0,):
        name, data = jobs.result(lag)
        charges = cycle_charges(data["time"], data["i(vmeter)"], starts, PERIOD)
        settled[lag] = charges[-1]
        if lag == 0.0:
            print(f"zero_charge_fc = {charges[-1] * 1e15:.4g}")
            continue
        if np.sign(charges[0]) != np.sign(lag):
            raise measure.MeasureError(f"{name}: the first cycle after enable pumps the wrong way ({charges[0]:.3g} C)")
        print(f"first_charge_fc_{'lead' if lag > 0 else 'lag'} = {charges[0] * 1e15:.4g}")
        print(f"settled_charge_fc_{'lead' if lag > 0 else 'lag'} = {charges[-1] * 1e15:.4g}")
        worst = max(worst, first_cycle_error_pct(charges))
    print(f"enable_error_pct = {worst:.4g}")
    print(f"offset_ps = {offset_ps(settled):.4g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "pump bench")
