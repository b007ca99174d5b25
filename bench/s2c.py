"""Duty of one SCL-to-CMOS converter alone, driven like a divider output with an output buffer on each of its two
outputs, and its outputs with the drive stopped."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, spice  # noqa: E402

FREQUENCY = 1.6e9

# Divider output levels (V) and 20-80% edge (s) at each corner, read from v(xquad.ip) and v(xquad.in) of the iq
# bench on the schematic (3rd and 97th percentiles after 12 ns). Both sides swing alike, so one row serves both.
DIVIDER_OUTPUT = {
    "tt": (0.761, 1.171, 129e-12),
    "ss": (0.844, 1.097, 136e-12),
    "ff": (0.625, 1.253, 126e-12),
}

# about the on-resistance of the divider latch's PMOS load
SOURCE_RESISTANCE = 500

# The drive starts balanced at its mean. The couplings and VCM settle within about 20 ns (extracted, ss_hot).
SETTLE = 25e-9
MEASURE_CYCLES = 24
STEP = 3.125e-12

# Stopped drive: clocked until HOLD_START, then held at its mean; the outputs must not move over the last HOLD_WATCH.
HOLD_START = 40e-9
HOLD_STOP = 300e-9
HOLD_WATCH = 50e-9
HOLD_STEP = 20e-12


def drive_levels():
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in DIVIDER_OUTPUT:
        raise spice.SimulationError(f"no divider output levels for process {process!r}")
    return DIVIDER_OUTPUT[process]


def source(name, node, low, high, edge, delay, until=None):
    """Trapezoid between low and high at FREQUENCY with 50% duty, from its mean level at time zero. With until, the
    last whole cycle ends by then and the source stays at its mean level."""
    period = 1 / FREQUENCY
    ramp = edge / 0.6
    flat = period / 2 - ramp
    middle = (low + high) / 2
    start = ramp / 2 + delay
    points = [(0.0, middle), (start, middle)]
    if until is None:
        cycles = int((SETTLE + (MEASURE_CYCLES + 2) * period) / period) + 1
    else:
        cycles = int((until - start) / period)
    for cycle in range(cycles):
        begin = start + cycle * period
        points += [(begin + ramp / 2, high), (begin + ramp / 2 + flat, high),
                   (begin + 1.5 * ramp + flat, low), (begin + 1.5 * ramp + 2 * flat, low),
                   (begin + period, middle)]
    text = " ".join(f"{time:.6e} {value:.4f}" for time, value in points)
    return f"v{name} {node} 0 pwl({text})"


def deck(held=False):
    low, high, edge = drive_levels()
    period = 1 / FREQUENCY
    if held:
        until, stop, step, title = HOLD_START, HOLD_STOP, HOLD_STEP, "with its drive stopped"
    else:
        until, stop, step, title = None, SETTLE + MEASURE_CYCLES * period, STEP, "duty"
    netlists = spice.ROOT / "build" / "netlist"
    return f"""SCL-to-CMOS converter {title} at {FREQUENCY / 1e9:g} GHz
{spice.includes()}
.include "{netlists / 'blq_s2cbias.spice'}"
.include "{netlists / 'blq_obuf.spice'}"
{spice.kit_cells()}

vdd vdd 0 {{vdd}}
vpd pd 0 0

* divider outputs through the latch's output resistance
{source("p", "sourcep", low, high, edge, 0.0, until)}
{source("n", "sourcen", low, high, edge, period / 2, until)}
rsourcep sourcep inp {SOURCE_RESISTANCE}
rsourcen sourcen inn {SOURCE_RESISTANCE}

xvcm vcm pd vref vdd 0 blq_s2cbias
* the converter on its own supply branch, so that its current is read apart from the buffer's
vconv vdd vddconv 0
xdut inp inn out outb vddconv 0 vcm pd blq_s2c
xbuf out pd vref clk vdd 0 blq_obuf
xbufb outb pd vref clkb vdd 0 blq_obuf

* next stage as on every clock output of the macro
xwire clk 0 cparasitic c=100f
xnext next clk vdd 0 sg13g2_buf_8
xwire_next next 0 cparasitic c=20f
xwireb clkb 0 cparasitic c=100f
xnextb nextb clkb vdd 0 sg13g2_buf_8
xwire_nextb nextb 0 cparasitic c=20f

.option method=trap
.control
set num_threads=1
tran {STEP} {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata s2c.txt v(out) v(outb) v(clk) v(clkb) v(inp) v(inn) i(vdd) i(vconv)
.endc
.end
"""


def duty_error(time, signal, level, start):
    """Lowest and highest duty of any whole cycle of signal at level after start, in percent, and the larger
    distance of the two from 50. A duty that still moves fails."""
    window = time >= start
    rises = measure.crossings(time[window], signal[window], level, "rise")
    falls = measure.crossings(time[window], signal[window], level, "fall")
    if rises.size < MEASURE_CYCLES - 2:
        raise measure.MeasureError(f"{rises.size} rising edges after {start:g} s, fewer than {MEASURE_CYCLES - 2}")
    low, high, _ = measure.settled_duty(rises, falls)
    return low, high, max(abs(low - 50.0), abs(high - 50.0))


def held_edges(time, signal, level, start=HOLD_STOP - HOLD_WATCH):
    """Times of every crossing of level after start, rising and falling."""
    window = time >= start
    edges = [measure.crossings(time[window], signal[window], level, edge) for edge in ("rise", "fall")]
    return sorted(float(t) for t in edges[0].tolist() + edges[1].tolist())


def run(held):
    folder = spice.run_folder() / ("held" if held else "duty")
    spice.run(deck(held), folder, "s2c", outputs=["s2c.txt"])
    return spice.table(folder / "s2c.txt")


def main():
    with ThreadPoolExecutor(2) as pool:
        clocked, stopped = pool.map(run, (False, True))
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    lows, highs, errors = zip(*(duty_error(clocked["time"], clocked[f"v({name})"], level, SETTLE)
                                for name in ("out", "outb")))
    print(f"duty_min_pct = {min(lows):.4f}")
    print(f"duty_max_pct = {max(highs):.4f}")
    print(f"duty_error_pct = {max(errors):.4f}")
    clocked_ua = 1e6 * float(clocked["i(vconv)"][clocked["time"] >= SETTLE].mean())
    print(f"clocked_converter_ua = {clocked_ua:.3f}")

    time = stopped["time"]
    watch = time >= HOLD_STOP - HOLD_WATCH
    count = 0
    for name in ("out", "outb", "clk", "clkb"):
        edges = held_edges(time, stopped[f"v({name})"], level)
        count += len(edges)
        listed = ", ".join(f"{1e9 * t:.3f}" for t in edges) or "none"
        print(f"# {name.upper()} edges over the last {1e9 * HOLD_WATCH:g} ns of the hold (ns): {listed}")
        print(f"held_{name}_v = {float(stopped[f'v({name})'][watch].mean()):.4f}")
    print(f"held_edges = {count}")
    print(f"held_supply_ua = {-1e6 * float(stopped['i(vdd)'][watch].mean()):.3f}")
    held_ua = 1e6 * float(stopped["i(vconv)"][watch].mean())
    print(f"held_converter_ua = {held_ua:.3f}")
    if clocked_ua <= 0:
        raise measure.MeasureError(f"converter current while clocked is {clocked_ua:g} uA")
    print(f"held_current_ratio = {held_ua / clocked_ua:.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "s2c", background=False)
