#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py  tables, the load-step deviation and the model bench's figures
# ------------------------------------------------------------------------------
# Shared by model/fit.py, benches/model/run.sh and tests/model. Every reader
# refuses what it cannot read: a missing file, a short or garbled row, an
# empty table, a window outside the run. Nothing here returns a default.
import bisect
import math
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class MeasureError(Exception):
    """A table or trace that cannot give the figure asked of it."""


def read_table(path, columns):
    """Rows of floats from an ngspice wrdata file or a model trace, each with
    exactly `columns` numbers; a blank line is skipped, anything else fails."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}")
        if len(row) != columns or not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{number}: {len(row)} numbers where {columns} are needed")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def read_figures(text, names):
    """The last value printed as 'name = number' for each wanted name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    return found


def window_average(times, values, start, end):
    """Time average of a piecewise-linear trace over [start, end], as ngspice's
    'meas avg' takes it (trapezoids, the ends interpolated)."""
    if end <= start:
        raise MeasureError("empty averaging window")
    if start < times[0] or end > times[-1]:
        raise MeasureError(f"averaging window {start:g}-{end:g} s is outside the trace")

    def at(t):
        k = max(1, bisect.bisect_left(times, t))
        t0, t1 = times[k - 1], times[k]
        if t1 == t0:
            return values[k]
        return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)

    inside = range(bisect.bisect_right(times, start), bisect.bisect_left(times, end))
    knots = [(start, at(start))] + [(times[k], values[k]) for k in inside] + [(end, at(end))]
    area = 0.0
    for (t0, v0), (t1, v1) in zip(knots, knots[1:]):
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (end - start)


def step_deviation_mv(times, values, step_at, run_end):
    """benches/measure/loadstep.inc on a trace: the reference is the mean over
    the microsecond before the edge; the deviation is the largest |v - ref| from
    the edge on, in mV."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("trace has fewer than two samples")
    if any(t1 < t0 for t0, t1 in zip(times, times[1:])):
        raise MeasureError("trace times go backwards")
    if run_end > times[-1]:
        raise MeasureError("the measure window ends after the run")
    before = window_average(times, values, step_at - 1e-6, step_at)
    after = [abs(v - before) for t, v in zip(times, values) if t >= step_at]
    if not after:
        raise MeasureError("no sample after the edge")
    return 1000.0 * max(after)


def agreement(model_source, model_sink, tran_source, tran_sink):
    """The bench's figures from the four deviations, in print order."""
    return [
        ("model_source_dev_mv", model_source),
        ("model_sink_dev_mv", model_sink),
        ("tran_source_dev_mv", tran_source),
        ("tran_sink_dev_mv", tran_sink),
        ("model_dev_mv", max(model_source, model_sink)),
        ("step_dev_error_mv", max(abs(model_source - tran_source), abs(model_sink - tran_sink))),
    ]


def trace_deviation(path, step_at, run_end):
    """Deviation of a model trace: two columns, time in s and VOUT in V."""
    rows = read_table(path, 2)
    return step_deviation_mv([r[0] for r in rows], [r[1] for r in rows], step_at, run_end)


def main(argv):
    """measure.py figures MODEL_SOURCE MODEL_SINK TRAN_SOURCE_LOG TRAN_SINK_LOG STEP_AT RUN_END
    prints the bench's figures; exits 1 on anything it cannot measure."""
    if len(argv) != 8 or argv[1] != "figures":
        print(main.__doc__, file=sys.stderr)
        return 2
    try:
        step_at, run_end = float(argv[6]), float(argv[7])
        model_source = trace_deviation(argv[2], step_at, run_end)
        model_sink = trace_deviation(argv[3], step_at, run_end)
        tran = []
        for log in argv[4:6]:
            try:
                with open(log) as handle:
                    text = handle.read()
            except OSError as error:
                raise MeasureError(f"{log}: cannot be read ({error.strerror})")
            tran.append(read_figures(text, ["dev_mv"])["dev_mv"])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in agreement(model_source, model_sink, tran[0], tran[1]):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
