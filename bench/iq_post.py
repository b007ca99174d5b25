"""Quadrature and duty of the four loaded clock outputs that bench/iq.sp wrote."""

import os
import sys
from pathlib import Path

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import measure, spice  # noqa: E402

# Skip the first 24 ns, while the divider starts, the coupling capacitors settle and VCM comes up. With mismatch the
# duty still creeps by up to 0.03 points over the 16 ns after that, within measure.DUTY_DRIFT.
SETTLE = 24e-9

PHASES = {"i": "v(clk_i)", "q": "v(clk_q)", "ib": "v(clk_ib)", "qb": "v(clk_qb)"}


def figures(time, signals, level, settle=SETTLE):
    """Worst quadrature step (mean over the cycles) and the lowest and highest duty of any cycle of any output. A
    run whose duty still moves between the first and last half of the window fails."""
    window = time >= settle
    rises, lows, highs, drifts = {}, [], [], []
    for name, signal in signals.items():
        rising = measure.crossings(time[window], signal[window], level, "rise")
        falling = measure.crossings(time[window], signal[window], level, "fall")
        try:
            low, high, drift = measure.settled_duty(rising, falling)
        except measure.MeasureError as failure:
            raise measure.MeasureError(f"{name}: {failure}") from failure
        rises[name] = rising
        lows.append(low)
        highs.append(high)
        drifts.append(drift)
    _, worst = measure.quadrature(rises)
    return {"quad_error_deg": worst, "duty_min_pct": min(lows), "duty_max_pct": max(highs),
            "duty_drift_pct": max(drifts, key=abs)}


def main():
    data = spice.table(spice.run_folder() / "iq.txt")
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    signals = {name: data[vector] for name, vector in PHASES.items()}
    for name, value in figures(data["time"], signals, level).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "iq")
