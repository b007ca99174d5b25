"""Safe operating area: every device of the macro against its rating, in run, power-down and start-up."""

import os
import sys
from pathlib import Path

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import overstress, spice  # noqa: E402
from sim.jobs import LATER, URGENT, Jobs  # noqa: E402

# Each mode: band, held VCTRL (None: none), stop time (None: an operating point), and the supply, IREF and PD
# waveforms as (time, share of full scale) points.
STEADY = [(0, 1)]
MODES = {
    "run_low": dict(band=0, vctrl=0.30, stop=12e-9),
    "run_high": dict(band=7, vctrl=0.80, stop=12e-9),
    "powerdown_entry": dict(band=7, vctrl=0.80, stop=14e-9, pd=[(0, 0), (4e-9, 0), (4.1e-9, 1)]),
    "powerdown": dict(band=7, vctrl=0.80, stop=None, pd=STEADY),
    "iref_absent": dict(band=7, vctrl=0.80, stop=None, iref=[(0, 0)]),
    # VDD25 first, then VDD12, each over 100 ns as a power switch gives them, and IREF once both are up
    "startup": dict(band=4, vctrl=None, stop=230e-9,
                    vdd25=[(0, 0), (10e-9, 0), (110e-9, 1)], vdd12=[(0, 0), (60e-9, 0), (160e-9, 1)],
                    iref=[(0, 0), (200e-9, 0), (201e-9, 1)], step=20e-12, reference=170e-9),
}
STEP = 5e-12
REFERENCE_START = 2e-9

# A perfectly balanced divider never starts, so its master outputs begin 0.1 V apart.
DIVIDER_START = "v(xtop.xquad.ip)=0.75 v(xtop.xquad.in)=0.65"
FILTER_NODES = ("xtop.vctrl", "xtop.xlpf.nint")

# the macro between its reference driver and the next stages of its clocks
MACRO = ("xtop vdd25 vdd12 0 iref ref_clk clk_i clk_q clk_ib clk_qb n0 n1 n2 b0 b1 b2 cp_en pre preb pre_low pre_high "
         "pd blaquad")
OUTSIDE = """vrefsrc refsrc 0 pulse(0 {{vdd}} {reference_start} 50p 50p {{5n - 50p}} 10n)
xref refsrc ref_clk vdd12 0 reference_driver
{macro}
xloads clk_i clk_q clk_ib clk_qb vdd12 0 clock_loads
"""


def waveform(points, full):
    if len(points) == 1:
        return f"{points[0][1] * full:.6g}"
    return "pwl(" + " ".join(f"{t:.4e} {share * full:.6g}" for t, share in points) + ")"


def deck(mode, settings, vdd, vdd_ring, saved):
    logic = settings.get("vdd12", STEADY)
    bits = {f"b{k}": (settings["band"] >> k) & 1 for k in range(3)}
    bits.update({"n0": 0, "n1": 0, "n2": 1, "cp_en": 0, "pre": 0, "preb": 1, "pre_low": 0, "pre_high": 0})
    sources = [f"v{name} {name} 0 {waveform(logic, vdd * level)}" for name, level in bits.items()]
    sources.append(f"vpd pd 0 {waveform(settings.get('pd', [(0, 0)]), vdd)}")
    lines = [f"* safe operating area, {mode}",
             spice.includes("blq_ring", "blq_quad", "blaquad"),
             spice.kit_cells(),
             f'.include "{spice.ROOT / "bench" / "macro_loads.sp"}"',
             f"vring vdd25 0 {waveform(settings.get('vdd25', STEADY), vdd_ring)}",
             f"vcore vdd12 0 {waveform(logic, vdd)}",
             f"iref vdd12 iref {waveform(settings.get('iref', STEADY), 10e-6)}",
             *sources,
             OUTSIDE.format(macro=MACRO, reference_start=f"{settings.get('reference', REFERENCE_START):.3e}")]
    if settings["vctrl"] is not None:
        lines.append(".ic " + " ".join(f"v({node})={settings['vctrl']:.3f}" for node in FILTER_NODES))
        lines.append(f".ic {DIVIDER_START}")
    lines += [f".save {' '.join(saved[k:k + 12])}" for k in range(0, len(saved), 12)]
    # The dynamic nodes of the divider and converters have no DC path, so every node gets 10 Gohm to ground.
    lines.append(".option method=trap rshunt=1e10")
    analysis = f"tran {settings.get('step', STEP):.3e} {settings['stop']:.4e}" if settings["stop"] else "op"
    lines += [".control", "set num_threads=1", analysis, f"write {mode}.raw", ".endc", ".end"]
    return "\n".join(lines)


def macro_devices():
    subckts = {}
    for path in (os.environ["SIGNOFF_NETLIST"], *(spice.ROOT / "netlist" / f"{level}.spice"
                                                   for level in ("blq_ring", "blq_quad", "blaquad"))):
        overstress.parse(open(path).read(), subckts)
    overstress.parse(open(f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/"
                          "sg13g2_stdcell.spice").read(), subckts)
    name, *ports, cell = MACRO.split()
    top = [(name, ports, cell)]
    return overstress.flatten(subckts, top)


def main():
    folder = spice.run_folder()
    vdd, vdd_ring = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_RING"])
    devices = macro_devices()
    saved = [f"v({node})" for node in overstress.nodes_of(devices)]
    saved += [device.current for device in devices if device.model in overstress.HBT_RATING]

    def stresses(mode, settings):
        spice.run(deck(mode, settings, vdd, vdd_ring, saved), folder, mode, outputs=[f"{mode}.raw"])
        return overstress.stresses(devices, overstress.read_raw(folder / f"{mode}.raw"))

    # the start-up ramp is the longest run
    jobs = Jobs()
    for mode in MODES:
        jobs.add(mode, lambda mode=mode: stresses(mode, MODES[mode]), urgency=URGENT if mode == "startup" else LATER)
    jobs.run()

    worst_all = []
    report = []
    for mode in MODES:
        rows = jobs.result(mode)
        worst_all.append(rows[0][0])
        print(f"excess_{mode}_v = {max(0.0, rows[0][0]):.4f}")
        report += [f"{mode} {path} {quantity} {value:.3f} V rating {rating} V excess {excess:+.3f} V"
                   for excess, quantity, value, rating, path in rows if excess > -0.3]

    (folder / "soa_report.txt").write_text("\n".join(report) + "\n")
    print(f"devices_checked = {len(devices)}")
    print(f"headroom_min_v = {-max(worst_all):.4f}")
    print(f"excess_v = {max(0.0, max(worst_all)):.4f}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "soa bench")
