"""Power-down: supply current of the whole macro and the level of every clock output, with PD asserted."""

import os
import sys
from pathlib import Path

import numpy as np

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import spice  # noqa: E402
from sim.jobs import Jobs  # noqa: E402

OUTPUTS = ("clk_i", "clk_q", "clk_ib", "clk_qb")
HIGH_SHARE = 0.1
# Started with DN set, the detector clears on the first REF_CLK edge and UP sets on the first or the second,
# depending on a race that the solver decides, so the window opens after the second edge.
STOP = 30e-9
WINDOW = 10e-9

# The reference keeps running in power-down. The driver and the next stages sit on a supply of their own, so that
# only the macro's pins are counted.
DECK = """* Blaquad power-down
{includes}
{cells}
.include "{loads}"
vring vdd25 0 {{vdd_ring}}
vcore vdd12 0 {{vdd}}
voutside vout 0 {{vdd}}
iref vout iref 10u

vpd pd 0 {{vdd}}
vb0 b0 0 {{vdd}}
vb1 b1 0 {{vdd}}
vb2 b2 0 {{vdd}}
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 {{vdd}}
ven cp_en 0 0
vpre pre 0 0
vpreb preb 0 {{vdd}}
vpre_low pre_low 0 0
vpre_high pre_high 0 0

vrefsrc refsrc 0 pulse(0 {{vdd}} 1n 50p 50p {{5n - 50p}} 10n)
xref refsrc ref_clk vout 0 reference_driver
xtop vdd25 vdd12 0 iref ref_clk clk_i clk_q clk_ib clk_qb n0 n1 n2 b0 b1 b2 cp_en pre preb pre_low pre_high pd
+ blaquad
xloads clk_i clk_q clk_ib clk_qb vout 0 clock_loads

{detector}
* The dynamic nodes of the divider and converters have no DC path, so every node gets 10 Gohm to ground.
.option method=trap rshunt=1e10
.control
set num_threads=1
op
print i(vring) i(vcore)
tran 20p {stop:.3e} 0 50p
set wr_singlescale
set wr_vecnames
wrdata {output} i(vring) i(vcore) {outputs}
.endc
.end
"""


# With FB still, the detector's DN flop holds either state at the operating point, and the solver picks one. Set,
# the first REF_CLK edge sets UP, the reset clears both, and UP sets again on that edge or the next (STOP); clear,
# UP sets on the first edge and stays. Both states run, and the worse counts; each is set by the flop's DN_N node,
# as a share of VDD12.
DETECTOR_STATES = {"down_clear": 1, "down_set": 0}


def deck(vdd, state="down_clear", output="powerdown.dat"):
    return DECK.format(includes=spice.includes("blq_ring", "blq_quad", "blaquad"), cells=spice.kit_cells(),
                       loads=spice.ROOT / "bench" / "macro_loads.sp", stop=STOP, output=output,
                       detector=f"* the detector's DN flop {state.replace('_', ' ')} at the start\n"
                                f".ic v(xtop.xpfd.dn_n)={DETECTOR_STATES[state] * vdd:.4g}",
                       outputs=" ".join(f"v({name})" for name in OUTPUTS))


def figures(data, vdd):
    """Mean supply current and the count of outputs above HIGH_SHARE of VDD over the last WINDOW."""
    missing = [name for name in ("time", "i(vring)", "i(vcore)", *(f"v({out})" for out in OUTPUTS)) if name not in data]
    if missing:
        raise spice.SimulationError(f"powerdown.dat lacks {', '.join(missing)}")
    t = data["time"]
    if t[-1] - t[0] < WINDOW:
        raise spice.SimulationError(f"the run ends at {t[-1] * 1e9:.3g} ns, shorter than its {WINDOW * 1e9:.3g} ns window")
    last = t >= t[-1] - WINDOW
    currents = {}
    for supply in ("vring", "vcore"):
        current = -data[f"i({supply})"]
        currents[supply] = float(np.trapezoid(current[last], t[last]) / (t[last][-1] - t[last][0]))
    high = sum(int(np.max(data[f"v({name})"][last]) > HIGH_SHARE * vdd) for name in OUTPUTS)
    return currents, high


def main():
    """Both states of the detector side by side, each in its own data file; the worse current and outputs count."""
    folder = spice.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])

    def state_figures(state):
        output = f"powerdown_{state}.dat"
        spice.run(deck(vdd, state, output), folder, f"powerdown_{state}", outputs=[output])
        return figures(spice.table(folder / output), vdd)

    jobs = Jobs(len(DETECTOR_STATES))
    for state in DETECTOR_STATES:
        jobs.add(state, lambda state=state: state_figures(state))
    jobs.run()
    found = {state: jobs.result(state) for state in DETECTOR_STATES}
    for state, (currents, high) in found.items():
        print(f"current_{state}_ua = {1e6 * (currents['vring'] + currents['vcore']):.4g}")
    worst = max(DETECTOR_STATES, key=lambda state: sum(found[state][0].values()))
    currents = found[worst][0]
    print(f"# worse state: {worst.replace('_', ' ')}")
    print(f"current_vdd25_ua = {1e6 * currents['vring']:.4g}")
    print(f"current_vdd12_ua = {1e6 * currents['vcore']:.4g}")
    print(f"current_ua = {1e6 * (currents['vring'] + currents['vcore']):.4g}")
    print(f"outputs_high = {max(high for _, high in found.values())}")
    return 0


if __name__ == "__main__":
    spice.bench_main(main, "powerdown bench")
