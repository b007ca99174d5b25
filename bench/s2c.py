"""Duty of one SCL-to-CMOS converter alone, driven like a divider output and loaded by its output buffer."""

import os

from sim import measure, spice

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

# The drive starts balanced at its mean. The duty loop pulls in within about 40 ns, so we measure from 45 ns.
SETTLE = 45e-9
MEASURE_CYCLES = 12
STEP = 3.125e-12


def drive_levels():
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in DIVIDER_OUTPUT:
        raise spice.SimulationError(f"no divider output levels for process {process!r}")
    return DIVIDER_OUTPUT[process]


def source(name, node, low, high, edge, delay):
    """Trapezoid between low and high at FREQUENCY with 50% duty, from its mean level at time zero."""
    period = 1 / FREQUENCY
    ramp = edge / 0.6
    flat = period / 2 - ramp
    middle = (low + high) / 2
    start = ramp / 2 + delay
    points = [(0.0, middle), (start, middle)]
    cycles = int((SETTLE + (MEASURE_CYCLES + 2) * period) / period) + 1
    for cycle in range(cycles):
        begin = start + cycle * period
        points += [(begin + ramp / 2, high), (begin + ramp / 2 + flat, high),
                   (begin + 1.5 * ramp + flat, low), (begin + 1.5 * ramp + 2 * flat, low),
                   (begin + period, middle)]
    text = " ".join(f"{time:.6e} {value:.4f}" for time, value in points)
    return f"v{name} {node} 0 pwl({text})"


def deck():
    low, high, edge = drive_levels()
    period = 1 / FREQUENCY
    stop = SETTLE + MEASURE_CYCLES * period
    netlists = spice.ROOT / "build" / "netlist"
    return f"""SCL-to-CMOS converter duty at {FREQUENCY / 1e9:g} GHz
{spice.includes()}
.include "{netlists / 'blq_s2cbias.spice'}"
.include "{netlists / 'blq_obuf.spice'}"
{spice.kit_cells()}

vdd vdd 0 {{vdd}}
vpd pd 0 0

* divider outputs through the latch's output resistance
{source("p", "sourcep", low, high, edge, 0.0)}
{source("n", "sourcen", low, high, edge, period / 2)}
rsourcep sourcep inp {SOURCE_RESISTANCE}
rsourcen sourcen inn {SOURCE_RESISTANCE}

xvcm vcm pd vdd 0 blq_s2cbias
xdut inp inn out vdd 0 vcm blq_s2c
xbuf out pd clk vdd 0 blq_obuf

* next stage as on every clock output of the macro
xwire clk 0 cparasitic c=100f
xnext next clk vdd 0 sg13g2_buf_8
xwire_next next 0 cparasitic c=20f

.option method=trap
.control
set num_threads=1
tran {STEP} {stop} 0 {STEP}
set wr_singlescale
set wr_vecnames
wrdata s2c.txt v(out) v(clk) v(inp) v(inn)
.endc
.end
"""


def duty_error(time, signal, level, start):
    """Duty of signal at level after start, in percent, and its distance from 50."""
    window = time >= start
    rises = measure.crossings(time[window], signal[window], level, "rise")
    falls = measure.crossings(time[window], signal[window], level, "fall")
    if rises.size < MEASURE_CYCLES - 2:
        raise measure.MeasureError(f"{rises.size} rising edges after {start:g} s, fewer than {MEASURE_CYCLES - 2}")
    duty = measure.duty(rises, falls)
    return duty, abs(duty - 50.0)


def main():
    folder = spice.run_folder()
    spice.run(deck(), folder, "s2c", outputs=["s2c.txt"])
    data = spice.table(folder / "s2c.txt")
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    duty, error = duty_error(data["time"], data["v(out)"], level, SETTLE)
    print(f"duty_pct = {duty:.4f}")
    print(f"duty_error_pct = {error:.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "s2c")
