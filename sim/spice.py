"""Batch ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sim.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# Lines that void a run, as ngspice prints them
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Too (few|many) parameters|Undefined parameter|"
                   r"could not find a valid modelname|unknown subckt|IC on non-existent node", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def includes(*hand_levels):
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{name} is not set to a file; run the bench through signoff")
        lines.append(f'.include "{path}"')
    for level in hand_levels:
        path = ROOT / "netlist" / f"{level}.spice"
        if not path.is_file():
            raise SimulationError(f"no netlist {path}")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def kit_cells():
    """The kit's standard cells for loads outside the macro. A cell that the netlist already holds keeps its first definition."""
    if not os.environ.get("PDK_ROOT"):
        raise SimulationError("PDK_ROOT is not set")
    return f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"'


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set; run the bench through signoff")
    return Path(folder)


def run(deck, folder, name, outputs=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path.write_text(log)

    bad = [match.group(0).strip() for match in ERROR.finditer(log)]
    failed_measures = re.findall(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", log, re.M | re.I)
    bad = [line for line in bad if "measure" not in line.lower()] + [f"measure {m} failed" for m in failed_measures]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: {bad[0] if bad else 'ngspice exit ' + str(done.returncode)}; see {log_path}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"{name}: ngspice wrote no {missing[0]}; see {log_path}")
    return log


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names for {data.shape[1] if data.size else 0} columns")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def measures(log):
    """Values of .meas lines (name = number) in an ngspice log."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M):
        found[name.lower()] = float(value)
    return found


def bench_main(main, name):
    """Run a command bench, and exit non-zero with the reason on stderr when a simulation or measurement fails."""
    try:
        sys.exit(main() or 0)
    except (SimulationError, MeasureError) as failure:
        print(f"{name} failed: {failure}", file=sys.stderr)
        sys.exit(1)
