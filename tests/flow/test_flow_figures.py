#!/usr/bin/env python3
"""tests/flow/test_flow_figures.py  known answers and refusals of flow/flow_figures.py.

Each case in tests/cases/flow/ is the folder base/ with the case's own files
laid over it and the files named in its 'absent' removed; its 'expected'
holds the three lines that the reader must print, or 'fail' where it must
exit non-zero and print no figure. Every case is built in build/flow-test/
and read by the real script. Exits non-zero if any case misses or is missing.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "flow"
READER = ROOT / "flow" / "flow_figures.py"
WORK = ROOT / "build" / "flow-test"

# every case, so that a lost folder fails instead of being skipped
NAMES = [
    "base",              # a clean run: 0 violations; the report's setup, the metric's hold
    "worst_first",       # the worse corner's path first in each section
    "worst_last",        # the same paths in the other order
    "violated",          # 3 DRC entries, negative setup and hold slack
    "no_finish_report",  # 6_finish.rpt missing
    "no_drc_report",     # 5_route_drc.rpt missing
    "no_route_metrics",  # 5_2_route.json missing
    "garbled_slack",     # "0.1O slack (MET)"
    "garbled_drc",       # "violation type Short" without its colon
    "drc_disagrees",     # the DRC report lists 3, the metric counts 2
    "no_min_section",    # no report_checks -path_delay min
    "one_corner",        # report_power lists the slow corner only
    "metrics_disagree",  # hold metric 0.25 against a 0.10 path
    "no_hold_metric",    # finish__timing__hold__ws missing
    "met_negative",      # "-0.10 slack (MET)"
    "unknown_corner",    # a path at corner tt
    "no_paths",          # "No paths found." in the hold section
]

FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+")


def build(name):
    case = CASES / name
    if not (case / "expected").is_file():
        raise FileNotFoundError(f"{case}/expected")
    target = WORK / name
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(CASES / "base", target)
    (target / "expected").unlink()
    for item in case.iterdir():
        if item.name not in ("expected", "absent"):
            shutil.copy(item, target / item.name)
    if (case / "absent").is_file():
        for line in (case / "absent").read_text().split():
            (target / line).unlink()
    return target, (case / "expected").read_text()


def check(name):
    target, expected = build(name)
    run = subprocess.run([sys.executable, str(READER), str(target), str(target)],
                         capture_output=True, text=True, check=False)
    if expected.strip() == "fail":
        if run.returncode == 0:
            return f"exited 0, printing {run.stdout!r}"
        if any(FIGURE.match(line) for line in run.stdout.splitlines()):
            return f"failed but printed a figure: {run.stdout!r}"
        if not run.stderr.strip():
            return "failed without saying why"
        return None
    if run.returncode != 0:
        return f"exited {run.returncode}: {run.stderr.strip()}"
    if run.stdout != expected:
        return f"printed {run.stdout!r}, expected {expected!r}"
    return None


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    misses = 0
    for name in NAMES:
        try:
            problem = check(name)
        except OSError as err:
            problem = f"case can't be built: {err}"
        if problem:
            misses += 1
            print(f"FAIL  {name}: {problem}")
        else:
            print(f"pass  {name}")
    print(f"{len(NAMES) - misses} of {len(NAMES)} cases pass")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
