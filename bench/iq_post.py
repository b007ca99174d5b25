"""Quadrature and duty of the four loaded clock outputs that bench/iq.sp wrote."""

import os

from sim import measure, spice

# Skip the first 40 ns, while the coupling capacitors settle and each converter's duty loop pulls in from its
# operating point.
SETTLE = 40e-9

PHASES = {"i": "v(clk_i)", "q": "v(clk_q)", "ib": "v(clk_ib)", "qb": "v(clk_qb)"}


def main():
    data = spice.table(spice.run_folder() / "iq.txt")
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    time = data["time"]
    window = time >= SETTLE

    rises, duties = {}, []
    for name, vector in PHASES.items():
        rising = measure.crossings(time[window], data[vector][window], level, "rise")
        falling = measure.crossings(time[window], data[vector][window], level, "fall")
        rises[name] = rising
        duties.append(measure.duty(rising, falling))

    _, worst = measure.quadrature(rises)
    print(f"quad_error_deg = {worst:.4f}")
    print(f"duty_min_pct = {min(duties):.4f}")
    print(f"duty_max_pct = {max(duties):.4f}")


if __name__ == "__main__":
    main()
