"""Logic bench: the cocotb cases against the behavioural loop, and the reset test, in Icarus."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
# this checkout's sim and model first, whichever copy of the project is installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim.jobs import run_in_background  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["blq_sync.sv", "blq_window.sv", "blq_slip.sv", "blq_sequencer.sv", "blq_regs.sv", "blq_logic.sv"]
TOP = "blq_logic"

# The cases run as groups side by side, each its own simulator in its own folder. A filter is searched in a case's
# full name (module.case/parameters). A simulator slows down with every case that it has run, so the parametrised
# sets of five or more split by their first parameter.
OUT_OF_RANGE = r"^[^.]*\.reference_out_of_range/"
MISSING_PULSE = r"^[^.]*\.missing_reference_pulse/"
DOUBLE_RATE = r"^[^.]*\.double_rate_feedback/"
SCALED = r"^[^.]*\.double_rate_scaled_ring/"
OTHERS = r"^[^.]*\.(?!reference_out_of_range/|missing_reference_pulse/|double_rate_feedback/|double_rate_scaled_ring/)"
GROUPS = {"range_20m": OUT_OF_RANGE + r"f_ref=2", "range_50m": OUT_OF_RANGE + r"f_ref=5",
          "range_150m": OUT_OF_RANGE + r"f_ref=1",
          "pulse_tt": MISSING_PULSE + r"point=tt", "pulse_ss_hot": MISSING_PULSE + r"point=ss",
          "pulse_ff_cold": MISSING_PULSE + r"point=ff",
          "double_tt": DOUBLE_RATE + r"corner=tt", "double_ss_hot": DOUBLE_RATE + r"corner=ss",
          "double_ff_cold": DOUBLE_RATE + r"corner=ff",
          "scaled_tt": SCALED + r"corner=tt", "scaled_ss_hot": SCALED + r"corner=ss",
          "scaled_ff_cold": SCALED + r"corner=ff",
          "others_a_m": OTHERS + r"[a-m]", "others_n_z": OTHERS + r"[^a-m]"}
WORKERS = min(6, len(os.sched_getaffinity(0)))

# A hung simulator is stopped here; the cases themselves run far shorter.
WALL_LIMIT_S = 3600


class BenchError(RuntimeError):
    pass


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "bench")


def run_module(work, module, testcase=None):
    """Build and run one cocotb module in a child process, and return its results file."""
    results = work / f"{module}.xml"
    results.unlink(missing_ok=True)
    script = f"""
import sys
sys.path[:0] = [{str(ROOT / "tests" / "cocotb")!r}, {str(ROOT)!r}]
from cocotb_tools.runner import get_runner
runner = get_runner("icarus")
runner.build(sources={[str(ROOT / "rtl" / name) for name in SOURCES]!r}, includes=[{str(ROOT / "rtl")!r}],
             hdl_toplevel={TOP!r}, build_dir={str(work / "build")!r}, timescale=("1ns", "1ps"),
             build_args=["-g2012"], always=True, log_file={str(work / "build.log")!r})
runner.test(test_module={module!r}, hdl_toplevel={TOP!r}, build_dir={str(work / "build")!r},
            test_dir={str(work)!r}, results_xml={str(results)!r}, test_filter={testcase!r},
            extra_env={{"BLQ_RESET_REPORT": {str(work / "reset.json")!r}}},
            log_file={str(work / (module + ".log"))!r})
"""
    try:
        done = subprocess.run([sys.executable, "-c", script], cwd=work, capture_output=True, text=True,
                              timeout=WALL_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{module}: simulation still running after {WALL_LIMIT_S} s") from error
    (work / f"{module}.runner.log").write_text(done.stdout + done.stderr)
    if not results.is_file():
        raise BenchError(f"{module}: no results file; see {work / (module + '.runner.log')}")
    return results


def cases(results):
    """(name, passed, message) for each test case in a cocotb results file."""
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as error:
        raise BenchError(f"{results}: {error}") from error
    found = []
    for case in tree.iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = "" if failure is None else (failure.get("message") or failure.text or "failed").strip()
        found.append((case.get("name"), failure is None, message.splitlines()[0] if message else ""))
    if not found:
        raise BenchError(f"{results}: no test case ran")
    return found


def defined_cases():
    """Names of the test functions in the cases module, each of which must run in some group."""
    text = (ROOT / "tests" / "cocotb" / "cases.py").read_text()
    return set(re.findall(r"^@cocotb\.test\(\)\n(?:@.*\n)*async def (\w+)", text, re.M))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", help="run only the cases whose name matches this regular expression")
    args = parser.parse_args()

    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise BenchError("iverilog is not on PATH")
    work = folder()
    work.mkdir(parents=True, exist_ok=True)

    groups = {"cases": args.case} if args.case else GROUPS
    runs = [(f"cases_{name}" if not args.case else "cases", "cases", pattern) for name, pattern in groups.items()]
    runs.append(("reset", "reset", None))
    for name, _, _ in runs:
        (work / name).mkdir(exist_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda run: run_module(work / run[0], run[1], run[2]), runs))

    outcome = [case for found in results[:-1] for case in cases(found)]
    names = [name for name, _, _ in outcome]
    if len(set(names)) != len(names):
        raise BenchError("a case ran in two groups")
    if not args.case:
        missing = defined_cases() - {name.split("/")[0] for name in names}
        if missing:
            raise BenchError(f"no group ran {sorted(missing)}")
    for name, passed, message in outcome:
        print(f"case {name}: {'pass' if passed else 'FAIL ' + message}")

    reset_outcome = cases(results[-1])
    report = work / "reset" / "reset.json"
    if not report.is_file():
        raise BenchError("the reset test wrote no report")
    unknown = json.loads(report.read_text())
    if not isinstance(unknown.get("unknown_outputs"), list):
        raise BenchError(f"{report}: no unknown_outputs list")
    for name, passed, message in reset_outcome:
        print(f"reset {name}: {'pass' if passed else 'FAIL ' + message}")
    for port in unknown["unknown_outputs"]:
        print(f"unknown after reset: {port}")

    failed = [name for name, passed, _ in outcome if not passed]
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {len(unknown['unknown_outputs'])}")
    return 0


if __name__ == "__main__":
    run_in_background()
    try:
        sys.exit(main())
    except BenchError as failure:
        print(f"rtl bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
