"""Batch ngspice runs for the command benches."""

import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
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


def shared_runs():
    """Folder of the runs that every bench of one signoff run can take, or None outside a signoff spec run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    spec = Path(folder).parents[1]
    return spec / "shared" if spec.name == "spec" else None


def included_text(path):
    """An included file without its comment lines, which name the bench that wrote it."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no included file {path}")
    return "\n".join(line for line in path.read_text().splitlines() if not line.startswith("*"))


def run_key(deck, outputs):
    """Digest of a deck with each included file's text in place of its path, and of the files it writes."""
    digest = hashlib.sha256()
    for line in deck.splitlines():
        include = re.match(r'\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        digest.update((included_text(include.group(1)) if include else line).encode())
        digest.update(b"\n")
    digest.update("\n".join(outputs).encode())
    return digest.hexdigest()


def run(deck, folder, name, outputs=(), shared=False):
    """One ngspice run in folder. A shared run whose deck, included files and outputs match one that another bench
    of the same signoff run has finished takes that run's outputs and log instead of simulating again."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    store = shared_runs() if shared else None
    entry = store / run_key(deck, outputs) if store else None
    if entry and (entry / "source").is_file():
        for output in outputs:
            shutil.copyfile(entry / output, folder / output)
        log = (entry / "run.log").read_text()
        log_path.write_text(f"* taken from the identical run {(entry / 'source').read_text().strip()}\n{log}")
        return log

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
    if entry:
        keep(entry, folder, name, outputs, log)
    return log


def keep(entry, folder, name, outputs, log):
    """Copy a finished run into the shared folder, whole or not at all."""
    partial = entry.with_name(f"{entry.name}.{os.getpid()}.{threading.get_ident()}")
    partial.mkdir(parents=True)
    for output in outputs:
        shutil.copyfile(folder / output, partial / output)
    (partial / "run.log").write_text(log)
    (partial / "source").write_text(f"{folder / name}.sp\n")
    try:
        partial.rename(entry)
    except OSError:
        # the same run finished first elsewhere
        shutil.rmtree(partial)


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
