#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_range.py  known answers of benches/trim/range.py
# ------------------------------------------------------------------------------
import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "trim" / "range.py"
CASES = ROOT / "tests" / "cases" / "trim"
spec = importlib.util.spec_from_file_location("trim_range", SCRIPT)
trim_range = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_range)


def run(folder, count=4):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--count", str(count)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figure(text, name):
    for line in text.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in: {text}")


def test_reach_from_the_divider():
    low, high = trim_range.reach_mv()
    assert abs(low + 71.17) < 0.01 and abs(high - 73.47) < 0.01, (low, high)


def test_known_answer_inside():
    code, text = run(CASES / "inside")
    assert code == 0, text
    assert abs(figure(text, "mean_mv") - 1.0) < 1e-6, text
    assert abs(figure(text, "sigma_mv") - 2.582) < 0.001, text
    assert abs(figure(text, "band_high_mv") - 12.62) < 0.01, text
    assert abs(figure(text, "band_low_mv") + 10.62) < 0.01, text


def test_above_reach_fails():
    code, text = run(CASES / "above_reach")
    assert code == 1, text
    assert abs(figure(text, "band_high_mv") - 74.31) < 0.01, text


def test_below_reach_fails():
    code, text = run(CASES / "below_reach")
    assert code == 1, text
    assert abs(figure(text, "band_low_mv") + 71.31) < 0.01, text


def test_near_high_edge_holds():
    code, text = run(CASES / "near_high_edge")
    assert code == 0, text


def test_garbled_figure_refused():
    code, text = run(CASES / "garbled")
    assert code == 2 and "not a number" in text, text


def test_missing_figure_refused():
    code, text = run(CASES / "missing_line")
    assert code == 2 and "not one" in text, text


def test_missing_folder_refused():
    code, text = run(CASES / "no_such_case")
    assert code == 2 and "no folder" in text, text


def test_too_few_samples_refused():
    code, text = run(CASES / "inside", count=200)
    assert code == 2 and "not 200" in text, text


if __name__ == "__main__":
    tests = [value for name, value in sorted(globals().items()) if name.startswith("test_")]
    failed = 0
    for test in tests:
        try:
            test()
            print(f"pass  {test.__name__}")
        except AssertionError as error:
            failed += 1
            print(f"FAIL  {test.__name__}: {error}")
    print(f"{len(tests) - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
