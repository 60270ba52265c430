#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure_cases.py  known-answer cases of the benches' measures
# ------------------------------------------------------------------------------
# Each deck in tests/cases/measure states its answers in lines
# "* expect NAME VALUE TOLERANCE", or "* expect fail" where ngspice must report
# an error or a failed measure. Decks run from the project root, so that they
# include the very files in benches/measure that the benches do. Cases named in
# tests/cases/measure/misses are known to fail: they run and print, and fail no build.
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
TROUBLE = re.compile(r"^\s*(Error|error:)|failed!|no such vector|is not available", re.M)


def expectations(deck):
    wanted, fail = {}, False
    for line in deck.read_text().splitlines():
        words = line.split()
        if words[:2] == ["*", "expect"]:
            if words[2:] == ["fail"]:
                fail = True
            elif len(words) == 5:
                wanted[words[2].lower()] = (float(words[3]), float(words[4]))
            else:
                raise SystemExit(f"{deck.name}: unreadable expectation: {line}")
    if not wanted and not fail:
        raise SystemExit(f"{deck.name}: states no expectation")
    return wanted, fail


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=300)
    return done.returncode, done.stdout + done.stderr


def judge(deck):
    wanted, fail = expectations(deck)
    code, log = run(deck)
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    trouble = code != 0 or TROUBLE.search(log)
    if fail:
        return (True, "failed as it must") if trouble else (False, "ran clean where it must fail")
    if trouble:
        first = TROUBLE.search(log)
        return False, f"ngspice reported: {first[0] if first else 'exit ' + str(code)}"
    for name, (value, tolerance) in wanted.items():
        if name not in found:
            return False, f"{name} not printed"
        if abs(found[name] - value) > tolerance:
            return False, f"{name} = {found[name]:g}, expected {value:g} +/- {tolerance:g}"
    return True, ", ".join(f"{name} = {found[name]:g}" for name in wanted)


def listed_misses():
    """Cases known to fail, one name a line with its reason; they are run and printed, and fail no build."""
    path = CASES / "misses"
    if not path.exists():
        raise SystemExit(f"{path} is missing")
    names = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.partition(" ")
            names[name] = reason.strip()
    return names


def main():
    decks = sorted(CASES.glob("*.sp"))
    if not decks:
        raise SystemExit(f"no cases in {CASES}")
    misses = listed_misses()
    unknown = set(misses) - {deck.stem for deck in decks}
    if unknown:
        raise SystemExit(f"listed misses with no case: {', '.join(sorted(unknown))}")
    passed = failed = missed = stale = 0
    for deck in decks:
        good, why = judge(deck)
        if deck.stem in misses:
            label = "pass, listed as a miss" if good else "miss"
            print(f"{label}  {deck.stem}: {why} ({misses[deck.stem]})")
            missed, stale = missed + (not good), stale + good
        else:
            print(f"{'pass' if good else 'FAIL'}  {deck.stem}: {why}")
            passed, failed = passed + good, failed + (not good)
    print(f"{passed} passed, {failed} failed, {missed} listed misses, {stale} listed misses that now pass")
    return 1 if failed or stale else 0


if __name__ == "__main__":
    sys.exit(main())
