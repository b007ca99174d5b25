"""Logic through the stock OpenROAD flow on ihp-sg13g2, timed at the slow and fast corners."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim.jobs import FLOW_NICENESS, run_in_background  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
LIBRARIES = {"slow": PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
             "fast": PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_FILES = ["config.mk", "blq_logic.sdc", "derate.tcl", "make_tracks.tcl", "fastroute.tcl", "post_cts.tcl", "report.tcl"]
CORES = 3

# A hung step is stopped here; the whole flow takes minutes.
WALL_LIMIT_S = 3600


class FlowError(RuntimeError):
    pass


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")


def prepare(run):
    """Fresh copies of the RTL and the flow's files in the run folder."""
    for name in ["rtl", "logs", "objects", "reports", "results"]:
        shutil.rmtree(run / name, ignore_errors=True)
    (run / "rtl").mkdir(parents=True)
    for source in sorted((ROOT / "rtl").glob("*.sv*")):
        shutil.copy(source, run / "rtl")
    for name in FLOW_FILES:
        shutil.copy(ROOT / "flow" / name, run)


def command(arguments, log, environment=None):
    try:
        with open(log, "w") as out:
            done = subprocess.run(arguments, stdout=out, stderr=subprocess.STDOUT, env=environment,
                                  timeout=WALL_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"{arguments[0]} still running after {WALL_LIMIT_S} s; see {log}") from error
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(map(str, arguments[:3]))} exited {done.returncode}; see {log}\n{tail}")


def flow(run):
    command(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={run / 'config.mk'}", f"WORK_HOME={run}",
             f"NUM_CORES={CORES}", "finish"], run / "flow.log")


def stage_file(run, kind, name):
    path = run / kind / "ihp-sg13g2" / "blq_logic" / "base" / name
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path


def route_violations(run):
    """DRC errors and antenna nets that the detailed router leaves, checked against its DRC report."""
    metrics = json.loads(stage_file(run, "logs", "5_2_route.json").read_text())
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"5_2_route.json has no {', '.join(missing)}")
    errors, antennas = (int(metrics[key]) for key in keys)
    report = stage_file(run, "reports", "5_route_drc.rpt").read_text()
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != errors:
        raise FlowError(f"the router counts {errors} violations and its report lists {listed}")
    return errors + antennas


def corner(run, name):
    """Slack, fmax, area and cells at one corner, with that corner's library alone loaded."""
    report = run / f"corner_{name}.txt"
    check = run / f"corner_{name}_check.txt"
    for path in [report, check]:
        path.unlink(missing_ok=True)
    results = stage_file(run, "results", "6_final.spef").parent
    environment = dict(os.environ, BLQ_LIB=str(LIBRARIES[name]), BLQ_REPORT=str(report), BLQ_CHECK=str(check),
                       BLQ_SDC=str(run / "blq_logic.sdc"), BLQ_RESULTS=str(results))
    log = run / f"corner_{name}.log"
    command(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(run / "report.tcl")],
            log, environment)
    if not report.is_file() or not check.is_file():
        raise FlowError(f"the {name} corner left no report; see {log}")
    if check.read_text().strip():
        raise FlowError(f"check_setup at the {name} corner is not clean; see {check}")
    figures = {}
    for line in report.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line.strip())
        if not match:
            raise FlowError(f"{report}: unparsed line {line!r}")
        figures[match[1]] = float(match[2])
    expected = {"setup_slack_ns", "hold_slack_ns", "area_um2", "cell_count",
                "fmax_pclk_mhz", "fmax_ref_clk_mhz", "fmax_fb_mhz", "fmax_rck_mhz"}
    if set(figures) != expected:
        raise FlowError(f"{report}: expected {sorted(expected)}, found {sorted(figures)}")
    return figures


def main():
    run = folder()
    run.mkdir(parents=True, exist_ok=True)
    prepare(run)

    start = time.monotonic()
    flow(run)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)

    violations = route_violations(run)
    corners = {name: corner(run, name) for name in LIBRARIES}
    slow, fast = corners["slow"], corners["fast"]
    if slow["cell_count"] != fast["cell_count"]:
        raise FlowError("the two corners count different cells")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(slow['setup_slack_ns'], fast['setup_slack_ns']):.4f}")
    print(f"hold_slack_ns = {min(slow['hold_slack_ns'], fast['hold_slack_ns']):.4f}")
    print(f"area_um2 = {slow['area_um2']:.1f}")
    print(f"cell_count = {int(slow['cell_count'])}")
    for name, figures in corners.items():
        print(f"setup_slack_{name}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{name}_ns = {figures['hold_slack_ns']:.4f}")
        for clock in ["pclk", "ref_clk", "fb", "rck"]:
            print(f"fmax_{clock}_{name}_mhz = {figures[f'fmax_{clock}_mhz']:.1f}")


if __name__ == "__main__":
    run_in_background(FLOW_NICENESS)
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
