"""End-band presets: VCTRL from VMID to the 0.30 and 0.80 V taps, the gate that each control state turns on, and the taps in power-down."""

import os
import sys
from pathlib import Path

import numpy as np

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, spice  # noqa: E402

EDGE = 20e-9
STOP = EDGE + 300e-9
# one step of the 0.25 V preset, to 1%
TOLERANCE = 2.5e-3
LOADS = spice.ROOT / "bench" / "macro_loads.sp"

# PRE, PRE_LOW, PRE_HIGH and the gate that must be on: hold at VMID, the end checks, and loop close with an end
# signal still set, where no gate may be on
STATES = {"mid": ((1, 0, 0), "mid"), "low": ((1, 1, 0), "low"), "high": ((1, 0, 1), "high"),
          "close_low": ((0, 1, 0), None), "close_high": ((0, 0, 1), None), "open": ((0, 0, 0), None)}

BODY = """vring vdd25 0 {{vdd_ring}}
vcore vdd12 0 {{vdd}}
vbench vdd12b 0 {{vdd}}
iref vdd12 iref 10u
vpd pd 0 {pd}
vb0 b0 0 {{vdd}}
vb1 b1 0 {{vdd}}
vb2 b2 0 0
ven cp_en 0 0
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vpre pre 0 {{vdd}}
vpreb preb 0 0
vlowsrc lowsrc 0 pwl(0 0 {edge:.4e} 0 {edge2:.4e} {{vdd*{low}}})
xlowdrv lowsrc pre_low vdd12b 0 reference_driver
vhighsrc highsrc 0 pwl(0 0 {edge:.4e} 0 {edge2:.4e} {{vdd*{high}}})
xhighdrv highsrc pre_high vdd12b 0 reference_driver

xbias iref pd vmid vlow vhigh ib_ring ib_ef ib_div ib_cp vdd12 vdd25 0 blq_bias
xcp up upb dn dnb b0 b1 b2 cp_en ib_cp vctrl vdd12 0 blq_cp
xlpf vctrl vmid vlow vhigh pre preb pre_low pre_high vdd12 0 blq_lpf
xcw_vmid vmid 0 cparasitic c=10f
xcw_vlow vlow 0 cparasitic c=10f
xcw_vhigh vhigh 0 cparasitic c=10f
xcw_vctrl vctrl 0 cparasitic c=10f
xvbck vbck vbp ib_div pd vdd12 0 blq_vbck
xef_load ib_ef ib_ef vdd25 vdd25 sg13_hv_pmos w=10u l=0.5u ng=2
xringbias ib_ring vbt vdd25 0 blq_ringbias
xvtoi vctrl vpg vbt vdd25 0 blq_vtoi
xcw_ring_vctrl vctrl 0 cparasitic c=5f
xload1 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xload2 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xload3 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xload4 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xload5 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xload6 vdd25 vpg vdd25 vdd25 sg13_hv_pmos w=25u l=0.5u ng=5
xtail1 vdd12b vbt tail_e1 0 npn13G2 Nx=2
xtail2 vdd12b vbt tail_e2 0 npn13G2 Nx=2
xtail3 vdd12b vbt tail_e3 0 npn13G2 Nx=2
xtail_r1 tail_e1 0 0 rppd w=4u l=3.46u b=0
xtail_r2 tail_e2 0 0 rppd w=4u l=3.46u b=0
xtail_r3 tail_e3 0 0 rppd w=4u l=3.46u b=0
"""



def deck(name, analysis, pd=0, low=0, high=0, pre=1, step=True):
    text = BODY.format(pd=pd, low=low, high=high, edge=EDGE, edge2=EDGE + 50e-12)
    if not step:
        text = text.replace(f"pwl(0 0 {EDGE:.4e} 0 {EDGE + 50e-12:.4e} {{vdd*{low}}})", f"{{vdd*{low}}}", 1)
        text = text.replace(f"pwl(0 0 {EDGE:.4e} 0 {EDGE + 50e-12:.4e} {{vdd*{high}}})", f"{{vdd*{high}}}", 1)
    text = text.replace("vpre pre 0 {vdd}", f"vpre pre 0 {{vdd*{pre}}}")
    text = text.replace("vpreb preb 0 0", f"vpreb preb 0 {{vdd*{1 - pre}}}")
    return "\n".join([f"* end-band preset, {name}", spice.includes(), spice.kit_cells(), f'.include "{LOADS}"', text,
                      ".option method=trap", ".control", "set num_threads=1", analysis, ".endc", ".end"])


def printed(log, prefix):
    values = {}
    for line in log.splitlines():
        if line.startswith(prefix):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    if not values:
        raise spice.SimulationError(f"no {prefix} values printed")
    return values


def settle_ns(folder, name, low, high):
    analysis = (f"tran 20p {STOP:.4e} 0 50p\nset wr_singlescale\nset wr_vecnames\n"
                f"wrdata {name}.dat v(vctrl) v(vlow) v(vhigh)")
    spice.run(deck(name, analysis, low=low, high=high), folder, name, outputs=[f"{name}.dat"])
    data = spice.table(folder / f"{name}.dat")
    target = data["v(vlow)" if low else "v(vhigh)"][-1]
    return 1e9 * measure.settle_time(data["time"], data["v(vctrl)"], EDGE, target, TOLERANCE), target


def gates_on(folder, state, controls):
    pre, low, high = controls
    probes = " ".join(f"v(xlpf.{gate}_on) v(xlpf.{gate}_off)" for gate in ("low", "mid", "high"))
    log = spice.run(deck(state, f"op\nprint {probes}", low=low, high=high, pre=pre, step=False), folder, state)
    found = printed(log, "v(xlpf.")
    vdd = float(os.environ["SIGNOFF_VDD"])
    return [gate for gate in ("low", "mid", "high")
            if found[f"v(xlpf.{gate}_on)"] > 0.9 * vdd and found[f"v(xlpf.{gate}_off)"] < 0.1 * vdd]


def main():
    folder = spice.run_folder()
    worst = 0.0
    for name, low, high in (("to_low", 1, 0), ("to_high", 0, 1)):
        time_ns, target = settle_ns(folder, name, low, high)
        print(f"{name}_level_v = {target:.4f}")
        print(f"{name}_settle_ns = {time_ns:.1f}")
        worst = max(worst, time_ns)
    print(f"settle_ns = {worst:.1f}")

    errors = 0
    for state, (controls, expected) in STATES.items():
        on = gates_on(folder, state, controls)
        right = on == ([expected] if expected else [])
        errors += not right
        print(f"# {state}: gates on {on or ['none']}{'' if right else ', wrong'}")
    print(f"gate_errors = {errors}")

    log = spice.run(deck("power-down", "op\nprint v(vlow) v(vhigh) v(vmid)", pd="{vdd}"), folder, "powerdown")
    levels = printed(log, "v(")
    print(f"powerdown_level_mv = {1e3 * max(abs(value) for value in levels.values()):.3g}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "preset bench")
