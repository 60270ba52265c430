#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# test_model.py  known answers of the model bench's fit and comparison
# ------------------------------------------------------------------------------
# Each case prints "pass NAME" or "FAIL NAME: why"; the script exits 1 when a
# case not listed in MISSES fails. Inputs are in tests/cases/model (their
# answers in its README); the synthetic curves are made here from stated laws.
import cmath
import math
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import measure  # noqa: E402

MISSES = set()   # cases known to fail; none so far
results = []


def case(function):
    try:
        function()
        results.append((function.__name__, None))
    except AssertionError as error:
        results.append((function.__name__, str(error) or "assertion"))
    except Exception as error:  # an unexpected crash is a failure too
        results.append((function.__name__, f"{type(error).__name__}: {error}"))
    return function


def near(value, expected, relative, what):
    assert abs(value - expected) <= relative * abs(expected), \
        f"{what}: {value:.6g} where {expected:.6g} (within {100 * relative:g}%)"


def refuses(call, errors, what):
    try:
        call()
    except errors:
        return
    raise AssertionError(f"{what} was accepted")


def path(name):
    return os.path.join(CASES, name)


# ---- the deviation measure --------------------------------------------------------

@case
def deviation_of_a_dip_with_a_later_overshoot():
    # reference: mean of 0.900 and 0.902 over the microsecond before 5 us
    value = measure.trace_deviation(path("dip_trace.txt"), 5e-6, 25e-6)
    near(value, 151.0, 1e-6, "dip 0.750 V against 0.901 V")


@case
def deviation_of_an_overshoot_with_a_later_dip():
    value = measure.trace_deviation(path("overshoot_first_trace.txt"), 5e-6, 25e-6)
    near(value, 151.0, 1e-6, "the same levels in the other order")


@case
def deviation_with_the_dip_inside_the_reference_window():
    # edge at 5.2 us: the dip at 5.05 us falls in the averaging window and is
    # not counted as deviation; the reference over 4.2-5.2 us is 0.8938 V
    # (0.3 us at 0.900, 0.5 us at 0.902, 0.1 us of the dip's two ramps at
    # 0.826 on average, 0.1 us at 0.902), and the overshoot to 0.960 V gives 66.2 mV
    value = measure.trace_deviation(path("dip_trace.txt"), 5.2e-6, 25e-6)
    near(value, 66.2, 1e-6, "overshoot against a reference lowered by the dip")


@case
def deviation_counts_nothing_before_the_edge():
    # a 200 mV dip at 3.5 us, before the reference window, then 50 mV after the edge
    value = measure.trace_deviation(path("early_dip_trace.txt"), 5e-6, 25e-6)
    near(value, 50.0, 1e-6, "only the dip after the edge")


@case
def window_average_matches_trapezoids():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    near(measure.window_average(times, values, 0.5, 2.5), 1.75, 1e-12, "average over 0.5-2.5")


@case
def garbled_trace_fails():
    refuses(lambda: measure.trace_deviation(path("garbled_trace.txt"), 5e-6, 25e-6),
            measure.MeasureError, "a trace with a word in it")


@case
def short_trace_fails():
    refuses(lambda: measure.trace_deviation(path("short_trace.txt"), 5e-6, 25e-6),
            measure.MeasureError, "a trace ending before the window")


@case
def missing_trace_fails():
    refuses(lambda: measure.trace_deviation(path("no_such_trace.txt"), 5e-6, 25e-6),
            measure.MeasureError, "a missing trace")


@case
def backwards_trace_fails():
    refuses(lambda: measure.step_deviation_mv([0.0, 2e-6, 1e-6, 30e-6], [0.9] * 4, 5e-6, 25e-6),
            measure.MeasureError, "a trace whose time goes back")


# ---- the figures: worst sign and the larger error, in both orders -------------------

@case
def agreement_picks_the_worse_sign_and_the_larger_error():
    figures = dict(measure.agreement(144.0, 145.0, 159.2, 152.5))
    near(figures["model_dev_mv"], 145.0, 1e-12, "model's worse sign, sink larger")
    near(figures["step_dev_error_mv"], 15.2, 1e-9, "larger error, from the source step")
    swapped = dict(measure.agreement(145.0, 144.0, 152.5, 159.2))
    near(swapped["model_dev_mv"], 145.0, 1e-12, "model's worse sign, source larger")
    near(swapped["step_dev_error_mv"], 15.2, 1e-9, "larger error, from the sink step")


@case
def agreement_keeps_source_and_sink_apart():
    figures = dict(measure.agreement(100.0, 180.0, 110.0, 150.0))
    near(figures["model_source_dev_mv"], 100.0, 1e-12, "source stays source")
    near(figures["model_sink_dev_mv"], 180.0, 1e-12, "sink stays sink")
    # crossed over, the error would read 70 mV; apart it is 30 mV
    near(figures["step_dev_error_mv"], 30.0, 1e-12, "error by sign")


@case
def agreement_error_is_a_magnitude():
    figures = dict(measure.agreement(170.0, 150.0, 150.0, 150.0))
    near(figures["step_dev_error_mv"], 20.0, 1e-12, "model above the transistors")
    figures = dict(measure.agreement(130.0, 150.0, 150.0, 150.0))
    near(figures["step_dev_error_mv"], 20.0, 1e-12, "model below the transistors")


@case
def figures_command_prints_the_six_figures():
    done = subprocess.run(
        [sys.executable, os.path.join(ROOT, "model", "measure.py"), "figures",
         path("dip_trace.txt"), path("overshoot_first_trace.txt"),
         path("tran_source.log"), path("tran_sink.log"), "5e-6", "25e-6"],
        capture_output=True, text=True)
    assert done.returncode == 0, f"exit {done.returncode}: {done.stderr}"
    got = measure.read_figures(done.stdout, ["model_source_dev_mv", "model_sink_dev_mv",
                                             "tran_source_dev_mv", "tran_sink_dev_mv",
                                             "model_dev_mv", "step_dev_error_mv"])
    near(got["tran_source_dev_mv"], 159.2, 1e-3, "transistor source step")
    near(got["tran_sink_dev_mv"], 152.5, 1e-3, "transistor sink step")
    # source: 159.245 - 151.0; sink: 152.494 - 151.0
    near(got["step_dev_error_mv"], 8.245, 1e-3, "larger error, the source step's")
    assert len(done.stdout.splitlines()) == 6, "more than the six figures printed"


@case
def figures_command_fails_without_a_transistor_figure():
    done = subprocess.run(
        [sys.executable, os.path.join(ROOT, "model", "measure.py"), "figures",
         path("dip_trace.txt"), path("dip_trace.txt"),
         path("tran_source.log"), path("tran_no_dev.log"), "5e-6", "25e-6"],
        capture_output=True, text=True)
    assert done.returncode != 0, "a log without dev_mv was accepted"
    assert "=" not in done.stdout, "a figure was printed on failure"


@case
def figures_command_fails_on_a_garbled_trace():
    done = subprocess.run(
        [sys.executable, os.path.join(ROOT, "model", "measure.py"), "figures",
         path("garbled_trace.txt"), path("dip_trace.txt"),
         path("tran_source.log"), path("tran_sink.log"), "5e-6", "25e-6"],
        capture_output=True, text=True)
    assert done.returncode != 0, "a garbled trace was accepted"


# ---- fits on curves of known parameters -------------------------------------------

@case
def ekv_fit_recovers_its_parameters():
    ut = 0.02585
    truth = {"is": 8e-3, "vt": 0.95, "n": 2.2, "theta": 0.9}
    drive = [0.35 + 0.005 * k for k in range(220)]
    current = [fit.ekv(v, truth["is"], truth["vt"], truth["n"], truth["theta"], ut) for v in drive]
    got = fit.fit_ekv(drive, current, ut, 0.5e-6, 25e-3, True)
    near(got["vt"], truth["vt"], 0.01, "threshold")
    near(got["n"], truth["n"], 0.01, "slope factor")
    near(got["is"], truth["is"], 0.03, "specific current")
    near(got["theta"], truth["theta"], 0.05, "mobility term")


@case
def ekv_fit_refuses_too_few_points():
    refuses(lambda: fit.fit_ekv([0.5, 0.6], [1e-6, 2e-6], 0.02585, 0.5e-6, 25e-3, True),
            fit.FitError, "a two-point I-V curve")


@case
def amplifier_fit_recovers_gm_and_both_peaks():
    xs = [-0.45 + 0.002 * k for k in range(451)]
    ys = [fit.tanh_limited(x, 50e-6, 7e-6, 2.4e-6) for x in xs]
    got = fit.fit_tanh_limited(xs, ys)
    near(got["gm"], 50e-6, 0.01, "gm")
    near(got["up"], 7e-6, 0.01, "peak added")
    near(got["down"], 2.4e-6, 0.01, "peak taken")


@case
def amplifier_fit_keeps_the_sides_apart():
    # the same curve mirrored: the peaks swap sides
    xs = [-0.45 + 0.002 * k for k in range(451)]
    ys = [fit.tanh_limited(x, 50e-6, 2.4e-6, 7e-6) for x in xs]
    got = fit.fit_tanh_limited(xs, ys)
    near(got["up"], 2.4e-6, 0.01, "peak added, mirrored")
    near(got["down"], 7e-6, 0.01, "peak taken, mirrored")


@case
def amplifier_fit_refuses_an_inverted_output():
    xs = [-0.45 + 0.002 * k for k in range(451)]
    ys = [-fit.tanh_limited(x, 50e-6, 7e-6, 2.4e-6) for x in xs]
    refuses(lambda: fit.fit_tanh_limited(xs, ys), fit.FitError, "an output falling with FB")


@case
def miller_branch_fit_recovers_c_and_r():
    freqs = [10 ** (5 + 0.1 * k) for k in range(36)]
    cd, cc, rz = 40e-15, 2e-12, 9.6e3
    y = [1j * 2 * math.pi * f * (cd + cc / (1 + 1j * 2 * math.pi * f * rz * cc)) for f in freqs]
    got = fit.fit_rc_branch(freqs, y)
    near(got["cc"], cc, 0.005, "Miller capacitor")
    near(got["rz"], rz, 0.005, "series resistor")
    near(got["cd"], cd, 0.02, "direct capacitance")


@case
def miller_branch_fit_without_direct_coupling():
    # a branch alone less 2 fF, as a small MN's admittance came out: unbounded,
    # Cd would read -2 fF and the fit would stop
    freqs = [10 ** (5 + 0.1 * k) for k in range(36)]
    cc, rz = 3.5e-12, 1.5e3
    y = [1j * 2 * math.pi * f * (cc / (1 + 1j * 2 * math.pi * f * rz * cc) - 2e-15) for f in freqs]
    got = fit.fit_rc_branch(freqs, y)
    assert got["cd"] >= 0, f"direct capacitance {got['cd']:.3g} F"
    near(got["cc"], cc, 0.005, "Miller capacitor")
    near(got["rz"], rz, 0.01, "series resistor")


@case
def amplifier_lag_fit_recovers_tau():
    freqs = [10 ** (5 + 0.1 * k) for k in range(25)]
    tau = 10e-9
    transfer = [-50e-6 / (1 + 1j * 2 * math.pi * f * tau) ** 2 for f in freqs]
    near(fit.fit_double_lag(freqs, transfer), tau, 0.005, "lag")


# ---- power-good trips --------------------------------------------------------------

@case
def pg_trips_in_order():
    rows = measure.read_table(path("pgramp_four_edges.txt"), 4)
    uv_fall, uv_rise, ov_rise, ov_fall = fit.pg_trips(rows, 1.8)
    assert (uv_fall, uv_rise, ov_rise, ov_fall) == (0.835, 0.852, 0.963, 0.946), \
        f"trips {uv_fall, uv_rise, ov_rise, ov_fall}"


@case
def pg_trips_refuse_a_missing_edge():
    rows = measure.read_table(path("pgramp_three_edges.txt"), 4)
    refuses(lambda: fit.pg_trips(rows, 1.8), fit.FitError, "a ramp with three edges")


def pg_step_rows(pg_edges, release_at=4.0e-6):
    """blocks.sp's step as a table: VOUT 0.8 V rising to 0.9 V over 1.0-1.2 us,
    EN_PASS 0 to 1.8 V over release_at + 20 ns, PG toggled at each time in
    pg_edges from low; every 10 ns to 10 us."""
    rows = []
    for k in range(1001):
        t = k * 1e-8
        vout = 0.8 + 0.1 * min(max((t - 1.0e-6) / 0.2e-6, 0.0), 1.0)
        en_pass = 1.8 * min(max((t - release_at) / 2e-8, 0.0), 1.0)
        pg = 1.8 * (sum(1 for edge in pg_edges if t >= edge - 1e-12) % 2)
        rows.append([t, vout, t, pg, t, en_pass])
    return rows


@case
def pg_timing_delay_and_blanking():
    # VOUT crosses 0.85 V at 1.1 us, PG rises at 1.6 us; EN_PASS crosses 0.9 V
    # at 4.01 us, PG falls at 4.05 us and rises again at 6.65 us
    delay, blank = fit.pg_timing(pg_step_rows([1.6e-6, 4.05e-6, 6.65e-6]), 1.8, 0.85, 1.0e-6, 4.0e-6)
    near(delay, 0.5e-6, 0.01, "delay")
    near(blank, 2.64e-6, 0.01, "blanking")


@case
def pg_timing_keeps_delay_and_blanking_apart():
    # a longer delay and a shorter blanking give each its own answer
    delay, blank = fit.pg_timing(pg_step_rows([2.1e-6, 4.05e-6, 5.01e-6]), 1.8, 0.85, 1.0e-6, 4.0e-6)
    near(delay, 1.0e-6, 0.01, "delay")
    near(blank, 1.0e-6, 0.01, "blanking")


@case
def pg_timing_refuses_no_fall_at_release():
    rows = pg_step_rows([1.6e-6])
    refuses(lambda: fit.pg_timing(rows, 1.8, 0.85, 1.0e-6, 4.0e-6), fit.FitError,
            "a step whose PG stays high through the release")


@case
def pg_timing_refuses_pg_high_at_the_start():
    rows = pg_step_rows([0.0, 1.6e-6, 4.05e-6, 6.65e-6])
    refuses(lambda: fit.pg_timing(rows, 1.8, 0.85, 1.0e-6, 4.0e-6), fit.FitError,
            "a step that starts with PG high")


@case
def pg_timing_refuses_no_release():
    rows = pg_step_rows([1.6e-6, 4.05e-6, 6.65e-6], release_at=20e-6)
    refuses(lambda: fit.pg_timing(rows, 1.8, 0.85, 1.0e-6, 4.0e-6), fit.FitError,
            "a step whose EN_PASS never rises")


# ---- inputs that must be refused ------------------------------------------------

@case
def operating_point_without_gp_fails():
    refuses(lambda: fit.read_op(path("op_missing_gp.txt")), fit.FitError, "an op without gp0")


@case
def ports_are_appended_to_ldo_top():
    with open(path("ldo_top_small.spice")) as handle:
        text = fit.ports_netlist(handle.read())
    assert ".subckt ldo_top_ports VIN VSS VOUT VREF IBIAS EN_BIAS EN_AMP EN_PASS PG " \
           "GP GN FB UV OV BIAS_OK" in text, "port line"
    assert ".ends ldo_top_ports" in text, "end line"
    assert "XCORE VIN VSS VOUT FB VREF GP GN EN_AMP RELEASE NB PB ldo_core" in text, "wiring kept"


@case
def ports_follow_a_continued_port_list():
    with open(path("ldo_top_trim_lines.spice")) as handle:
        text = fit.ports_netlist(handle.read())
    assert ".subckt ldo_top_ports VIN VSS VOUT VREF IBIAS EN_BIAS EN_AMP EN_PASS PG\n" \
           "+ SVF0 SOV7 GP GN FB UV OV BIAS_OK\n" in text, "inner nets after the continuation"
    assert "+ SVF0 SOV7 ldo_pass" in text, "wiring kept"


@case
def ldo_top_without_an_inner_net_fails():
    with open(path("ldo_top_no_bias_ok.spice")) as handle:
        text = handle.read()
    refuses(lambda: fit.ports_netlist(text), fit.FitError, "an ldo_top without BIAS_OK")


@case
def step_deck_from_the_project_bench():
    with open(os.path.join(ROOT, "benches", "loadstep.sp")) as handle:
        deck = fit.step_deck(handle.read(), "/root/of/project", "1.62", "-10m")
    lines = deck.splitlines()
    assert ".param vdd=1.62 istep=-10m" in lines, "corner supply and step"
    assert ".include corner.spice" in lines, "corner include"
    assert ".include /root/of/project/ip/ldo_top.spice" in lines, "top include"
    assert not any("trim_lines.inc" in line for line in lines if line.startswith(".include")), \
        "trim lines included twice (corner.spice holds them)"
    assert not any(line.split()[:1] == ["XPGL"] for line in lines), "PG buffer left in"


@case
def step_deck_without_its_param_line_fails():
    with open(path("loadstep_no_param.sp")) as handle:
        text = handle.read()
    refuses(lambda: fit.step_deck(text, "/r", "1.8", "10m"), fit.FitError, "a deck without .param")


@case
def bench_reference_is_read_from_the_step_deck():
    with open(os.path.join(ROOT, "benches", "loadstep.sp")) as handle:
        near(fit.bench_reference(handle.read()), 0.6, 1e-12, "VREF of loadstep.sp")
    refuses(lambda: fit.bench_reference("VREF  vrefs 0 0.6\nVREF  vrefs 0 0.6\n"), fit.FitError,
            "two reference sources")


@case
def bench_capacitance_is_read_from_the_step_deck():
    with open(os.path.join(ROOT, "benches", "loadstep.sp")) as handle:
        near(fit.bench_load_capacitance(handle.read()), 5e-12, 1e-12, "CL of loadstep.sp")
    refuses(lambda: fit.bench_load_capacitance("CL vout 0 5p\nCL vout 0 5p\n"), fit.FitError,
            "two load capacitors")


# ---- the parameter file ------------------------------------------------------------

def some_parameters():
    names = [name for _, group in fit.DESCRIPTIONS for name, _ in group]
    return {name: 1.234567e-12 * (k + 1) for k, name in enumerate(names)}


@case
def parameter_file_is_reproducible_to_four_digits():
    par = some_parameters()
    text = fit.params_text(par, "tt")
    assert text == fit.params_text(dict(par), "tt"), "two writes differ"
    assert "localparam real VIN_V              = 1.235e-12;" in text, "four significant digits"
    assert text.startswith("// ldo_model_params.svh  generated by model/fit.py"), "first line"


@case
def parameter_file_refuses_an_unlisted_parameter():
    par = some_parameters()
    par["SURPLUS_A"] = 1.0
    refuses(lambda: fit.params_text(par, "tt"), fit.FitError, "a parameter with no description")


@case
def compare_finds_the_first_differing_line():
    assert fit.first_difference("a\nb\nc\n", "a\nb\nc\n") is None, "equal texts"
    assert fit.first_difference("a\nb\nc\n", "a\nx\nc\n") == (2, "b", "x"), "line 2"
    assert fit.first_difference("a\nb\n", "a\nb\nc\n") == (3, "<end of file>", "c"), "shorter fit"


@case
def compare_exits_with_differs_only_when_texts_differ():
    with tempfile.TemporaryDirectory() as folder:
        same, other = os.path.join(folder, "a.svh"), os.path.join(folder, "b.svh")
        with open(same, "w") as handle:
            handle.write("localparam real X = 1;\n")
        with open(other, "w") as handle:
            handle.write("localparam real X = 2;\n")
        assert fit.main(["fit.py", "compare", same, same]) == 0, "equal files"
        assert fit.main(["fit.py", "compare", same, other]) == fit.DIFFERS, "differing files"
        missing = fit.main(["fit.py", "compare", same, os.path.join(folder, "none.svh")])
        assert missing not in (0, fit.DIFFERS), "a missing file is an error, not a difference"


@case
def committed_parameters_compile_in_icarus():
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-I", os.path.join(ROOT, "model"),
             "-o", os.path.join(folder, "m.vvp"), os.path.join(ROOT, "rtl", "ldo_seq.sv"),
             os.path.join(ROOT, "model", "ldo_model.sv"),
             os.path.join(ROOT, "benches", "model", "model_step.sv")],
            capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr.strip(), done.stderr[:300]


# ---- trim codes ------------------------------------------------------------------
# tests/model/tb_model_trim.sv wakes the model at code 0 and at a VOUT code,
# then ramps a forced VOUT through both trips in the test state at a UV and
# an OV code. The answers are the ladder's ratios: FB at 98 - c/4 of 147
# units, UV at 105 - u/2, OV at 92 - o/2, on the committed parameters.

def committed_parameter(name):
    with open(os.path.join(ROOT, "model", "ldo_model_params.svh")) as handle:
        for line in handle:
            words = line.split()
            if words[:3] == ["localparam", "real", name]:
                return float(words[4].rstrip(";"))
    raise AssertionError(f"{name} is not in model/ldo_model_params.svh")


def trim_run(*plusargs):
    """Returns (status, {name: value}) of one run of tb_model_trim."""
    with tempfile.TemporaryDirectory() as folder:
        image = os.path.join(folder, "trim.vvp")
        done = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-I", os.path.join(ROOT, "model"),
             "-s", "tb_model_trim", "-o", image, os.path.join(ROOT, "rtl", "ldo_seq.sv"),
             os.path.join(ROOT, "model", "ldo_model.sv"),
             os.path.join(ROOT, "tests", "model", "tb_model_trim.sv")],
            capture_output=True, text=True)
        assert done.returncode == 0 and not done.stderr.strip(), done.stderr[:300]
        done = subprocess.run(["vvp", "-N", image, *plusargs], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return done.returncode, figures


def trim_answers(c, u, o, code0_v):
    ramp = 2e-3 / 1e-6                      # the bench's ramp, V/s
    late = ramp * committed_parameter("PG_DELAY_S")
    return {
        "vout_trimmed_v": code0_v * 98.0 / (98.0 - 0.25 * c),
        "uv_fall_v": committed_parameter("PG_UV_FALL_V") * 105.0 / (105.0 - 0.5 * u) - late,
        "ov_rise_v": committed_parameter("PG_OV_RISE_V") * 92.0 / (92.0 - 0.5 * o) + late,
    }


def trim_case(c, u, o):
    status, got = trim_run(f"+trim_c={c}", f"+trim_u={u}", f"+trim_o={o}")
    assert status == 0, f"tb_model_trim exited with {status}"
    for name in ("vout_code0_v", "vout_trimmed_v", "uv_fall_v", "ov_rise_v"):
        assert name in got, f"no {name} printed"
    # the untrimmed level is the model's own rest: FB held at VREF plus the
    # amplifier's offset, over the fitted ladder's ratio (0.9010 V on the
    # committed parameters; the fit's VOUT0_V, 0.9003 V, is the transistors'
    # rest and not a law of the model)
    r_up = committed_parameter("R_LADDER_UP_OHM")
    r_down = committed_parameter("R_LADDER_DOWN_OHM")
    rest = (committed_parameter("VREF_V") + committed_parameter("EA_OFFSET_V")) \
        * (r_up + r_down) / r_down
    assert abs(got["vout_code0_v"] - rest) <= 0.2e-3, \
        f"code 0 VOUT {got['vout_code0_v']:.5f} V where {rest:.5f} V"
    # a code step is 2.25 mV (VOUT) or 4 mV (trips): 0.5 mV tells a swapped
    # sign or a step of twice or half the size
    for name, want in trim_answers(c, u, o, got["vout_code0_v"]).items():
        assert abs(got[name] - want) <= 0.5e-3, f"{name} {got[name]:.5f} V where {want:.5f} V"


@case
def trim_top_vout_code_with_top_uv_and_bottom_ov():
    # VOUT x 98/90.25 (+8.59%), UV x 105/103.5, OV x 92/94
    trim_case(31, 3, -4)


@case
def trim_bottom_vout_code_with_bottom_uv_and_top_ov():
    # VOUT x 98/106 (-7.55%), UV x 105/107, OV x 92/90.5
    trim_case(-32, -4, 3)


@case
def trim_inner_vout_code():
    # VOUT x 98/94.25 (+3.98%) on svf7 and svc5, UV x 105/104, OV x 92/92.5
    trim_case(15, 2, 1)


@case
def trim_bench_without_its_codes_fails():
    status, got = trim_run("+trim_c=3")
    assert status != 0 and not got, f"status {status}, printed {sorted(got)}"


def main():
    failed = 0
    for name, why in results:
        if why is None:
            print(f"pass  {name}")
        elif name in MISSES:
            print(f"miss  {name}: {why} (listed)")
        else:
            print(f"FAIL  {name}: {why}")
            failed += 1
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
