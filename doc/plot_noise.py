"""Generator of doc/phase_noise_tt.png from the model bench's noise_psd.csv (python3 doc/plot_noise.py RUN_FOLDER)."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

DOC = Path(__file__).resolve().parent
ROOT = DOC.parent

# the largest sources get their own line, the rest are summed
LINES = 5


def source_tree():
    """Commit of the run, marked when the working tree differed from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown commit"
    return commit + (" + working tree" if git("status", "--porcelain", "--untracked-files=no") else "")


def plot(run, corner="tt", source=None):
    table = np.genfromtxt(Path(run) / "noise_psd.csv", delimiter=",", names=True)
    offset = table["offset_hz"]
    names = [name for name in table.dtype.names if name not in ("offset_hz", "total_dbc")]
    if not names:
        raise SystemExit(f"{run}/noise_psd.csv holds no source")
    band = (offset >= 10e3) & (offset <= 50e6)
    power = {name: np.trapezoid(10 ** (table[name][band] / 10), offset[band]) for name in names}
    ranked = sorted(names, key=power.get, reverse=True)

    figure, axes = plt.subplots(figsize=(5.4, 3.8), dpi=110)
    for name in ranked[:LINES]:
        axes.semilogx(offset, table[name], linewidth=1, label=name.removesuffix("_dbc").replace("_", " "))
    rest = ranked[LINES:]
    if rest:
        summed = 10 * np.log10(sum(10 ** (table[name] / 10) for name in rest))
        axes.semilogx(offset, summed, linewidth=1, linestyle=":", label="other " + str(len(rest)))
    axes.semilogx(offset, table["total_dbc"], color="black", linewidth=1.6, label="total")
    axes.axvspan(10e3, 50e6, color="0.93", zorder=0)
    axes.set_xlabel("offset from the 1.6 GHz I/Q carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(np.min(table["total_dbc"]) - 40, -180), np.max(table["total_dbc"]) + 10)
    axes.set_title(f"Estimated phase noise at the I/Q outputs by source, model bench at {corner},\n"
                   f"schematic, {source or source_tree()}; sensitivities and device noise, not a noise run",
                   fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(DOC / f"phase_noise_{corner}.png")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: python3 doc/plot_noise.py RUN_FOLDER [CORNER [RUN_NAME]]")
    plot(sys.argv[1], *sys.argv[2:4])
