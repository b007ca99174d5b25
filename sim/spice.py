"""Batch ngspice runs for the command benches."""

import functools
import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from sim import jobs
from sim.measure import MeasureError
from sim.overstress import netlist_lines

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


# Runs that any bench can take again: a stored run is used where its deck, the subcircuits that deck reaches, the
# other files it includes, the kit files those name and the simulator are all the same.
RUNS = ROOT / "build" / "runs"

INCLUDE = re.compile(r'^\s*\.(?:include|lib)\s+"?([^"\s]+)"?', re.I | re.M)


def subckt_blocks(text):
    """{name: lines} of each .subckt of a netlist, and the lines outside them."""
    blocks, outside, current = {}, [], None
    for line in netlist_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = blocks.setdefault(words[1].lower(), [])
        if current is None:
            outside.append(line)
        else:
            current.append(line)
        if words[0].lower() == ".ends":
            current = None
    return blocks, outside


def instantiated(lines):
    """Subcircuit names that the x lines name, which is the last word that is no parameter."""
    names = set()
    for line in lines:
        if line.lstrip()[:1].lower() == "x":
            words = [word for word in line.split()[1:] if "=" not in word]
            if words:
                names.add(words[-1].lower())
    return names


@functools.cache
def file_text(path, stamp):
    """An included file's lines, and the sizes and times of the files it includes in turn."""
    text = Path(path).read_text()
    named = []
    for name in INCLUDE.findall(text):
        target = Path(name)
        named.append(f"{name} {target.stat().st_size} {target.stat().st_mtime_ns}" if target.is_file() else name)
    return "\n".join(netlist_lines(text) + named)


def included(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no included file {path}")
    info = path.stat()
    return file_text(str(path), (info.st_size, info.st_mtime_ns))


@functools.cache
def simulator():
    return subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.strip()


def run_key(deck, outputs):
    """Digest of a deck's own lines, each included file, the subcircuits of the cell netlist that the deck reaches,
    the files it writes and the simulator's version."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    parts, reached, uses_netlist = [], [], False
    for line in deck.splitlines():
        include = INCLUDE.match(line)
        if include and netlist and Path(include.group(1)) == Path(netlist):
            uses_netlist = True
        elif include:
            text = included(include.group(1))
            parts.append(text)
            reached.append(text)
        else:
            parts.append(line)
    reached.append(deck)
    if uses_netlist:
        blocks, outside = subckt_blocks(Path(netlist).read_text())
        needed, waiting = set(), instantiated(line for text in reached for line in text.splitlines())
        while waiting:
            name = waiting.pop()
            if name in blocks and name not in needed:
                needed.add(name)
                waiting |= instantiated(blocks[name])
        parts += outside + [line for name in sorted(needed) for line in blocks[name]]
    parts += list(outputs) + [simulator()]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def run(deck, folder, name, outputs=(), shared=False):
    """One ngspice run in folder. A shared run whose inputs match a stored run (run_key) takes that run's outputs
    and log instead of simulating again, and is stored itself once it has passed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, log_path = folder / f"{name}.sp", folder / f"{name}.log"
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    entry = RUNS / run_key(deck, outputs) if shared else None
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
    """Store a finished run, whole or not at all."""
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


def bench_main(main, name, background=True):
    """Run a command bench, and exit non-zero with the reason on stderr when a simulation or measurement fails."""
    if background:
        jobs.run_in_background()
    try:
        sys.exit(main() or 0)
    except (SimulationError, MeasureError) as failure:
        print(f"{name} failed: {failure}", file=sys.stderr)
        sys.exit(1)
