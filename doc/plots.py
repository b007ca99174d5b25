"""Datasheet plots from the typical-corner runs of the ring and loop benches (generator of doc/*.png)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim import spice  # noqa: E402

DOC = Path(__file__).resolve().parent


def ring_tuning(run):
    table = np.genfromtxt(run / "ring_table.csv", delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for band in np.unique(table["band"]).astype(int):
        rows = table[table["band"] == band]
        axes.plot(rows["vctrl"], rows["frequency"] / 1e9, "o-", markersize=3, label=f"band {band}")
    axes.axhspan(2.4, 3.2, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Ring tuning, ring bench at tt, schematic with wire loads", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "ring_tuning_tt.png")


def lock_transient(run):
    data = spice.table(run / "settle.dat")
    error = np.genfromtxt(run / "phase_error.csv", delimiter=",", names=True)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=110)
    top.plot(data["time"] * 1e6, data["v(vctrl)"], linewidth=0.6)
    top.set_ylabel("VCTRL (V)")
    top.set_title("Settling run at tt, N = 32, 0.5 ns step,\nschematic detector, pump and filter, behavioural ring",
                  fontsize=8)
    bottom.plot(error["time"] * 1e6, error["phase_error"] * 1e12, ".-", markersize=2, linewidth=0.6)
    bottom.set_ylabel("t(FB) - t(REF) (ps)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "lock_transient_tt.png")


if __name__ == "__main__":
    ring_run, loop_run = (Path(arg) for arg in sys.argv[1:3])
    ring_tuning(ring_run)
    lock_transient(loop_run)
