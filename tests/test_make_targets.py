"""Make targets that simulate build the drawn cells first, and the benches import this checkout's own packages."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIMULATING = ["loop", "loop-full", "loop-corners", "iq-samples", "plots", "crossings", "ring-tables", "signoff"]


def dry_run(target):
    """Commands that make would run for target from nothing (-B takes every file as out of date)."""
    done = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


@pytest.mark.parametrize("target", SIMULATING)
def test_target_builds_the_drawn_cells_before_it_simulates(target):
    lines = dry_run(target)
    first_sim = next((i for i, line in enumerate(lines) if re.search(r"\bsignoff (sim|run)\b", line)), None)
    assert first_sim is not None, f"make {target} runs no signoff sim or run"
    before = "\n".join(lines[:first_sim])
    for cell in ("blq_div2", "blq_s2c"):
        assert f"layout/{cell}.tcl" in before, f"make {target} does not draw {cell} before it simulates"
        assert f"build/extracted/{cell}.merged.spice" in before, f"make {target} does not extract {cell} first"


PROJECT_IMPORT = re.compile(r"^(from|import) (sim|model)\b", re.M)
BENCHES = [path for path in sorted((ROOT / "bench").glob("*.py")) + [ROOT / "flow" / "run.py", ROOT / "doc" / "plots.py"]
           if PROJECT_IMPORT.search(path.read_text())]


@pytest.mark.parametrize("path", BENCHES, ids=lambda path: str(path.relative_to(ROOT)))
def test_bench_puts_the_project_root_first(path):
    lines = path.read_text().splitlines()
    project = [i for i, line in enumerate(lines) if PROJECT_IMPORT.match(line)]
    root = [i for i, line in enumerate(lines) if line == "sys.path.insert(0, str(Path(__file__).resolve().parents[1]))"]
    assert root and root[0] < project[0], f"{path.name} imports sim or model before it puts the project root on its path"
