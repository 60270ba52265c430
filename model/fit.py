#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fit.py  parameters of the real-number model from block simulations
# ------------------------------------------------------------------------------
# Subcommands (benches/model/run.sh calls them in this order, in $SIGNOFF_DIR):
#   ports  IN OUT              ip/ldo_top.spice with its inner nets as ports
#   step   IN OUT VDD ISTEP    benches/loadstep.sp made runnable on the corner
#   params DIR OUT TEMP CORNER LOADSTEP
#                              fits the files of benches/model/blocks.sp in DIR
#                              and writes model/ldo_model_params.svh's text
#   compare FITTED COMMITTED   exits 3 (DIFFERS) and prints the first differing
#                              line; 1 or 2 when it can't compare
# Plain Python: CI's interpreter has no numpy, and the fits are small.
# Each fit is named after the model term it feeds; units are SI throughout.
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_table  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
INNER_NETS = ["GP", "GN", "FB", "UV", "OV", "BIAS_OK"]


class FitError(Exception):
    """A block simulation whose result cannot give a model parameter."""


# ---- deck generation ---------------------------------------------------------

def ports_netlist(text):
    """ldo_top with its inner nets appended to the port list (after any
    continuation lines of it), renamed ldo_top_ports; the wiring is left
    exactly as it is."""
    head = re.compile(r"^\.subckt\s+ldo_top\s+(.*(?:\n\+.*)*)$", re.M | re.I)
    tail = re.compile(r"^\.ends(\s+ldo_top)?\s*$", re.M | re.I)
    if len(head.findall(text)) != 1 or len(tail.findall(text)) != 1:
        raise FitError("ip/ldo_top.spice: no single .subckt ldo_top ... .ends")
    body = text[head.search(text).end():tail.search(text).start()]
    for net in INNER_NETS:
        if not re.search(rf"(?<!\S){net}(?!\S)", body, re.I):
            raise FitError(f"ip/ldo_top.spice: inner net {net} is not in ldo_top")
    text = head.sub(lambda m: ".subckt ldo_top_ports " + m[1].rstrip() + " "
                    + " ".join(INNER_NETS), text)
    return tail.sub(".ends ldo_top_ports", text)


def step_deck(text, root, vdd, istep):
    """benches/loadstep.sp with the corner's models and cells: its include of
    ldo_top gets corner.spice before it, its own .param line takes the corner's
    supply and the step, its include of the trim lines' drive goes, and the
    kit's buffer on PG goes (the netlist of the listed cells does not hold
    it, and it loads PG alone, not VOUT). The model bench's corner.spice
    already includes the trim lines' drive, and a second copy of its sources
    stops ngspice."""
    lines = text.splitlines()
    out, seen = [], {"include": 0, "param": 0, "pgbuf": 0, "measure": 0, "trim lines": 0}
    for line in lines:
        words = line.split()
        if words[:2] == [".include", "ip/ldo_top.spice"]:
            out += [".include corner.spice", f".include {root}/ip/ldo_top.spice"]
            seen["include"] += 1
        elif words[:1] == [".param"]:
            out.append(f".param vdd={vdd} istep={istep}")
            seen["param"] += 1
        elif words[:1] and words[0].upper() == "XPGL":
            out.append("* XPGL, the kit's buffer on PG, left out: not in the listed cells")
            seen["pgbuf"] += 1
        elif words[:1] == [".include"] and words[1:2] == ["benches/measure/loadstep.inc"]:
            out.append(f".include {root}/benches/measure/loadstep.inc")
            seen["measure"] += 1
        elif words[:1] == [".include"] and words[1:2] == ["benches/trim_lines.inc"]:
            out.append("* the trim lines' drive, code 0, comes with corner.spice")
            seen["trim lines"] += 1
        else:
            out.append(line)
    for what, count in seen.items():
        if count != 1:
            raise FitError(f"benches/loadstep.sp: {count} lines of kind '{what}' where one is expected")
    out.insert(1, ".control\nset num_threads=1\n.endc")
    return "\n".join(out) + "\n"


def bench_reference(text):
    """The step bench's reference source, in V, from its 'VREF vrefs 0 VALUE' line."""
    found = re.findall(r"^VREF\s+vrefs\s+0\s+([0-9.]+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise FitError("benches/loadstep.sp: no single 'VREF vrefs 0 <value>' line")
    return float(found[0])


def bench_load_capacitance(text):
    """The step bench's capacitor on VOUT, in F, from its 'CL vout 0 VALUE' line."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    found = re.findall(r"^CL\s+vout\s+0\s+([0-9.]+)([fpnu])\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise FitError("benches/loadstep.sp: no single 'CL vout 0 <value>' line")
    return float(found[0][0]) * scale[found[0][1].lower()]


# ---- small numerical tools ----------------------------------------------------

def softplus(u):
    """ln(1 + e^u) without overflow."""
    return u + math.log1p(math.exp(-u)) if u > 0 else math.log1p(math.exp(u))


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    n = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(n)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise FitError("singular least-squares system")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(n):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                for k in range(col, n + 1):
                    rows[r][k] -= factor * rows[col][k]
    return [rows[i][n] / rows[i][i] for i in range(n)]


def levenberg_marquardt(residuals, start, iterations=300):
    """Least squares of residuals(p) from start; deterministic, numeric Jacobian."""
    p = list(start)
    r = residuals(p)
    cost = sum(x * x for x in r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = []
        for j in range(len(p)):
            h = 1e-6 * max(abs(p[j]), 1e-3)
            q = list(p)
            q[j] += h
            jacobian.append([(a - b) / h for a, b in zip(residuals(q), r)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(len(p))]
                  for i in range(len(p))]
        gradient = [sum(a * b for a, b in zip(jacobian[i], r)) for i in range(len(p))]
        while True:
            damped = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(len(p))]
                      for i in range(len(p))]
            step = solve(damped, [-g for g in gradient])
            q = [a + b for a, b in zip(p, step)]
            try:
                rq = residuals(q)
                trial = sum(x * x for x in rq)
            except (OverflowError, ValueError, ZeroDivisionError):
                trial = float("inf")
            if trial < cost:
                done = cost - trial < 1e-12 * cost
                p, r, cost, damping = q, rq, trial, damping / 3
                break
            damping *= 10
            if damping > 1e12:
                return p, cost
        if done:
            break
    return p, cost


def golden_log(cost, low, high, steps=60):
    """Minimum of cost(x) over [low, high] by golden section on log x."""
    a, b = math.log(low), math.log(high)
    ratio = (math.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = cost(math.exp(c)), cost(math.exp(d))
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = cost(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = cost(math.exp(d))
    return math.exp((a + b) / 2)


def linear_fit(xs, ys):
    """Slope and intercept of a least-squares line."""
    n = len(xs)
    if n < 2:
        raise FitError("a line needs two points")
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise FitError("a line needs two distinct abscissae")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


# ---- device and amplifier laws (the model's equations, for the fits) --------

def ekv(v, saturation_a, threshold_v, slope, theta, thermal_v):
    """EKV drain current against a gate drive v (Vsg of a PMOS, Vgs of an
    NMOS), with a mobility term: Is*L^2/(1 + theta*L), L = ln(1+e^((v-Vt)/2nUT))."""
    ell = softplus((v - threshold_v) / (2 * slope * thermal_v))
    return saturation_a * ell * ell / (1 + theta * ell)


def fit_ekv(drive, current, thermal_v, low_a, high_a, with_theta):
    """Is, Vt, n (and theta) of ekv() to points with low_a < I < high_a, on log I."""
    points = [(v, i) for v, i in zip(drive, current) if low_a < i < high_a]
    if len(points) < 8:
        raise FitError(f"only {len(points)} points between {low_a:g} and {high_a:g} A")
    # start from the two ends of the range, as if in weak inversion
    (v0, i0), (v1, i1) = points[0], points[-1]
    slope0 = max(1.0, min(3.0, (v1 - v0) / (thermal_v * math.log(i1 / i0)) / 2))

    def residuals(p):
        theta = p[3] if with_theta else 0.0
        return [math.log(ekv(v, math.exp(p[0]), p[1], p[2], theta, thermal_v) / i)
                for v, i in points]

    start = [math.log(i1), v1 - 0.1, slope0] + ([0.1] if with_theta else [])
    p, cost = levenberg_marquardt(residuals, start)
    theta = p[3] if with_theta else 0.0
    if not (0.5 < p[2] < 5) or theta < 0:
        raise FitError(f"EKV fit out of range: n = {p[2]:.3g}, theta = {theta:.3g}")
    return {"is": math.exp(p[0]), "vt": p[1], "n": p[2], "theta": theta,
            "rms_log": math.sqrt(cost / len(points))}


def tanh_limited(x, gm, up, down):
    """Output current of a stage with transconductance gm that saturates at
    +up for x > 0 and at -down for x < 0."""
    limit = up if x >= 0 else down
    return limit * math.tanh(gm * x / limit)


def fit_tanh_limited(xs, ys):
    """gm, up, down of tanh_limited() by least squares, residuals in 0.1 uA."""
    slope, _ = linear_fit([x for x in xs if abs(x) < 0.01], [y for x, y in zip(xs, ys) if abs(x) < 0.01])
    up0, down0 = max(ys), -min(ys)
    if slope <= 0 or up0 <= 0 or down0 <= 0:
        raise FitError("amplifier output does not rise with FB through its rest point")

    def residuals(p):
        return [(tanh_limited(x, p[0], p[1], p[2]) - y) / 1e-7 for x, y in zip(xs, ys)]

    p, _ = levenberg_marquardt(residuals, [slope, up0, down0])
    if min(p) <= 0:
        raise FitError("amplifier fit gave a non-positive gm or limit")
    return {"gm": p[0], "up": p[1], "down": p[2]}


def fit_rc_branch(freqs, admittance):
    """Cd + Cc/(1 + s Rz Cc) to an admittance/s measured at freqs: for each
    time constant tau = Rz*Cc the capacitances follow by linear least squares,
    Cd bounded at zero; tau by golden section. Returns Cd, Cc, Rz."""
    def solve_for(tau):
        # rows: real and imaginary parts of Y/(j w) = Cd + Cc h, h = 1/(1 + j w tau)
        a11 = a12 = a22 = b1 = b2 = 0.0
        for f, y in zip(freqs, admittance):
            w = 2 * math.pi * f
            target = y / (1j * w)
            h = 1 / (1 + 1j * w * tau)
            weight = 1 / abs(target) ** 2
            for basis1, basis2, value in ((1.0, h.real, target.real), (0.0, h.imag, target.imag)):
                a11 += weight * basis1 * basis1
                a12 += weight * basis1 * basis2
                a22 += weight * basis2 * basis2
                b1 += weight * basis1 * value
                b2 += weight * basis2 * value
        cd, cc = solve([[a11, a12], [a12, a22]], [b1, b2])
        if cd < 0:
            # bounded at zero: no direct coupling, the branch alone
            cd, cc = 0.0, b2 / a22
        error = sum(abs((cd + cc / (1 + 2j * math.pi * f * tau)) - y / (2j * math.pi * f)) ** 2
                    / abs(y / (2j * math.pi * f)) ** 2 for f, y in zip(freqs, admittance))
        return cd, cc, error

    tau = golden_log(lambda t: solve_for(t)[2], 1e-11, 1e-6)
    cd, cc, _ = solve_for(tau)
    if cc <= 0 or cd < 0:
        raise FitError(f"Miller branch fit gave Cc = {cc:.3g} F, Cd = {cd:.3g} F")
    return {"cd": cd, "cc": cc, "rz": tau / cc}


def fit_double_lag(freqs, transfer):
    """tau of g/(1 + s tau)^2 to a measured transfer: for each tau the gain g
    follows by complex least squares (errors relative to each point), tau by
    golden section."""
    def cost(tau):
        shape = [1 / (1 + 2j * math.pi * f * tau) ** 2 for f in freqs]
        weight = [1 / abs(t) ** 2 for t in transfer]
        gain = (sum(w * h.conjugate() * t for w, h, t in zip(weight, shape, transfer))
                / sum(w * abs(h) ** 2 for w, h in zip(weight, shape)))
        return sum(w * abs(t - gain * h) ** 2 for w, h, t in zip(weight, shape, transfer))

    return golden_log(cost, 1e-10, 1e-5)


# ---- reading blocks.sp's files --------------------------------------------------

def read_op(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FitError(f"{path}: cannot be read ({error.strerror})")
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    wanted = ["vout0", "gp0", "gn0", "fb0", "uv0", "ov0", "vin0"]
    missing = [w for w in wanted if w not in values]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return values


def read_admittances(folder):
    """Y[j][x]: current into the circuit at port j per volt at port x, complex,
    with the frequencies; ports o (VOUT), p (GP), n (GN), f (FB). wrdata gives
    each vector as frequency, real, imaginary; i(VH*) flows into the source's
    positive node, which is the circuit's current out of the port."""
    ports = "opnf"
    files = {"o": "ac_out.txt", "p": "ac_gp.txt", "n": "ac_gn.txt", "f": "ac_fb.txt"}
    freqs, y = None, {j: {} for j in ports}
    for x in ports:
        rows = read_table(os.path.join(folder, files[x]), 12)
        f = [r[0] for r in rows]
        if freqs is None:
            freqs = f
        elif f != freqs:
            raise FitError(f"{files[x]}: frequencies differ from the other sweeps")
        for k, j in enumerate(ports):
            y[j][x] = [-complex(r[1 + 3 * k], r[2 + 3 * k]) for r in rows]
    return freqs, y


def segment(rows, start_us, end_us):
    picked = [r for r in rows if start_us * 1e-6 <= r[0] <= end_us * 1e-6]
    if len(picked) < 20:
        raise FitError(f"sweep segment {start_us}-{end_us} us has {len(picked)} points")
    return picked


# ---- the fit -------------------------------------------------------------------

def pg_trips(rows, vin):
    """VOUT at the PG edges of blocks.sp's ramp (rows: time, VOUT, time, PG):
    down through the undervoltage trip, up through it and through the
    overvoltage trip, down through that; exactly fall, rise, fall, rise.
    Returns the undervoltage fall and rise, the overvoltage rise and fall."""
    edges = []
    for before, after in zip(rows, rows[1:]):
        high0, high1 = before[3] > vin / 2, after[3] > vin / 2
        if high0 != high1:
            edges.append((high1, after[1]))
    if [e[0] for e in edges] != [False, True, False, True]:
        raise FitError("power-good ramp: edges " + ", ".join("rise" if e[0] else "fall" for e in edges)
                       + ", not fall, rise, fall, rise")
    uv_fall, uv_rise, ov_rise, ov_fall = (e[1] for e in edges)
    if not uv_fall < uv_rise < ov_fall < ov_rise:
        raise FitError("power-good trips out of order")
    return uv_fall, uv_rise, ov_rise, ov_fall


def pg_timing(rows, vin, uv_rise, step_s, release_s):
    """Power-good's delay and start-up blanking from blocks.sp's step (rows:
    time, VOUT, time, PG, time, EN_PASS): VOUT rises into the window from
    step_s with the pass devices off, then EN_PASS rises after release_s with
    VOUT held. PG must rise exactly once after the step, then fall as EN_PASS
    rises and rise once more. Returns the delay, from VOUT crossing the
    undervoltage rising trip to PG's first rise, and the blanking, from EN_PASS
    crossing half the supply to PG's second rise."""
    def crossing(column, level, after_s, rising=True):
        for before, after in zip(rows, rows[1:]):
            if after[0] < after_s:
                continue
            if (before[column] <= level < after[column]) if rising else (before[column] >= level > after[column]):
                share = (level - before[column]) / (after[column] - before[column])
                return before[0] + share * (after[0] - before[0])
        return None

    edges = []
    for before, after in zip(rows, rows[1:]):
        high0, high1 = before[3] > vin / 2, after[3] > vin / 2
        if high0 != high1:
            edges.append((high1, after[0]))
    if rows[0][3] > vin / 2 or [e[0] for e in edges] != [True, False, True]:
        raise FitError("power-good step: PG " + ("high" if rows[0][3] > vin / 2 else "low") + " at the start, edges "
                       + ", ".join("rise" if e[0] else "fall" for e in edges) + ", not low, rise, fall, rise")
    good = crossing(1, uv_rise, step_s)
    release = crossing(5, vin / 2, release_s)
    if good is None or release is None:
        raise FitError("power-good step: VOUT or EN_PASS never crosses")
    (_, first_rise), (_, fall), (_, second_rise) = edges
    if not good < first_rise < release <= fall < second_rise:
        raise FitError("power-good step: edges out of order")
    return first_rise - good, second_rise - release


def fit_all(folder, temp_c, bench_load_f, vref_v):
    thermal_v = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    op = read_op(os.path.join(folder, "op.txt"))
    vin, vout0, gp0, gn0, fb0 = op["vin0"], op["vout0"], op["gp0"], op["gn0"], op["fb0"]
    if not (0.7 < vout0 < 1.1 and 0 < gn0 < gp0 < vin):
        raise FitError(f"operating point not regulating: VOUT {vout0:.4g}, GP {gp0:.4g}, GN {gn0:.4g}")
    par = {}

    # admittances at the operating point
    freqs, y = read_admittances(folder)
    w0 = 2 * math.pi * freqs[0]
    # ladder: VOUT to FB through the upper leg, FB to VSS through the lower
    g_up = -y["f"]["o"][0].real
    g_down = y["f"]["f"][0].real - g_up
    if g_up <= 0 or g_down <= 0:
        raise FitError("ladder legs: no conductance from VOUT to FB or FB to VSS")
    c_ff = -y["f"]["o"][0].imag / w0
    # Miller branches and the pass devices' gate-drain capacitance: the current
    # into GP and into GN (held) per volt at VOUT
    miller = {}
    for gate in "pn":
        cut = [(f, -v) for f, v in zip(freqs, y[gate]["o"]) if f <= 3e8]
        miller[gate] = fit_rc_branch([c[0] for c in cut], [c[1] for c in cut])
    # own capacitances of the gates: self-admittance less the coupling to VOUT,
    # over the band of the step's first tens of ns (10-300 MHz), at rest and
    # with the pass device on; below it the amplifier's lagging output adds
    # reactance of its own
    on_rows = {g: read_table(os.path.join(folder, f"ac_g{g}_on.txt"), 12) for g in "pn"}
    own = {}
    for gate, column in (("p", 1), ("n", 2)):
        at_rest, when_on = [], []
        for k, f in enumerate(freqs):
            if 1e7 <= f <= 3e8:
                s = 2j * math.pi * f
                coupling = s * miller[gate]["cd"] + s * miller[gate]["cc"] / (
                    1 + s * miller[gate]["rz"] * miller[gate]["cc"])
                row = on_rows[gate][k]
                if row[0] != f:
                    raise FitError(f"ac_g{gate}_on.txt: frequencies differ from the rest point's")
                on = -complex(row[1 + 3 * column], row[2 + 3 * column])
                at_rest.append((y[gate][gate][k] - coupling).imag / (2 * math.pi * f))
                when_on.append((on - coupling).imag / (2 * math.pi * f))
        if len(at_rest) < 5:
            raise FitError("too few frequencies in 10-300 MHz")
        own[gate] = (sum(at_rest) / len(at_rest), sum(when_on) / len(when_on))
    c_fb = y["f"]["f"][0].imag / w0 - c_ff
    c_out = (y["o"]["o"][0].imag / w0 - c_ff
             - sum(miller[g]["cd"] + miller[g]["cc"] for g in "pn"))
    for name, value in (("GP", own["p"][0]), ("GN", own["n"][0]), ("FB", c_fb), ("VOUT", c_out),
                        ("Cff", c_ff)):
        if value <= 0:
            raise FitError(f"capacitance of {name} came out {value:.3g} F")
    # amplifier's lag into each gate, from FB with both gates held
    lag = {}
    for gate in "pn":
        cut = [(f, v) for f, v in zip(freqs, y[gate]["f"]) if f <= 3e7]
        lag[gate] = fit_double_lag([c[0] for c in cut], [c[1] for c in cut])

    # quasi-static sweeps: columns time, then value pairs (time, x)
    rows = [[r[0]] + r[1::2] for r in read_table(os.path.join(folder, "sweeps.txt"), 16)]
    # r: t, VOUT, GP, GN, FB, i(VHO), i(VHP), i(VHN), i(VHF)
    gp_up = segment(rows, 1030, 2810)
    gn_up = segment(rows, 4630, 6410)
    fb_up = segment(rows, 7830, 8210)
    out_off = segment(rows, 9730, 10310)
    out_mp = segment(rows, 11330, 11710)
    out_mn = segment(rows, 12630, 13010)

    # pass devices at VOUT = vout0: the VOUT current with the other gate at rest,
    # less its value with this device off
    mp_off = gp_up[-1][5]
    mp = fit_ekv([vin - r[2] for r in gp_up], [r[5] - mp_off for r in gp_up],
                 thermal_v, 0.5e-6, 25e-3, True)
    mn_off = gn_up[0][5]
    mn = fit_ekv([r[3] for r in gn_up], [mn_off - r[5] for r in gn_up],
                 thermal_v, 0.5e-6, 25e-3, True)
    # their drain-voltage dependence, relative, with the pass-off sweep's
    # ladder and leakage current subtracted
    off_slope, off_cept = linear_fit([r[1] for r in out_off], [r[5] for r in out_off])
    mp_i = [r[5] - (off_slope * r[1] + off_cept) for r in out_mp]
    mn_i = [(off_slope * r[1] + off_cept) - r[5] for r in out_mn]
    mp_slope, _ = linear_fit([r[1] for r in out_mp], mp_i)
    mn_slope, _ = linear_fit([r[1] for r in out_mn], mn_i)
    lambda_p = -mp_slope / (sum(mp_i) / len(mp_i))
    lambda_n = mn_slope / (sum(mn_i) / len(mn_i))

    # each gate's capacitance: a constant part and one that follows the
    # channel's inversion, logistic in the EKV drive (the derivative of L):
    # C = C0 + C_on s(u), s(u) = 1/(1 + e^-u), u = (drive - Vt)/(2 n UT)
    def logistic(drive, law):
        return 1 / (1 + math.exp(-(drive - law["vt"]) / (2 * law["n"] * thermal_v)))

    gate_c = {}
    for gate, law, rest_drive, on_drive in (("p", mp, vin - gp0, vin - (gp0 - 0.4)),
                                            ("n", mn, gn0, gn0 + 0.4)):
        s_rest, s_on = logistic(rest_drive, law), logistic(on_drive, law)
        c_on = (own[gate][1] - own[gate][0]) / (s_on - s_rest)
        c_fixed = own[gate][0] - c_on * s_rest
        # the inverted part may come out negative where the drivers' junctions
        # shrink faster than the channel grows; the capacitance must stay
        # positive at every bias
        if c_fixed <= 0 or c_fixed + c_on <= 0:
            raise FitError(f"gate capacitance of G{gate.upper()}: {c_fixed:.3g} F fixed, {c_on:.3g} F inverted")
        gate_c[gate] = (c_fixed, c_on)

    # floating pair: current into GP (held) as GP moves, GN and FB at rest, is
    # c - g (GP - gp0) - I_MFP(GP); as GN moves, c' + g' (GN - gn0) - I_MFN(GN)
    def pair_fit(points, sign, rest):
        # the drive is GP for MFP and -GN for MFN; p[3] is the threshold on it
        def law(p, v):
            return ekv(sign * v, math.exp(p[2]), p[3], p[4], 0.0, thermal_v)

        def residuals(p):
            return [(p[0] + p[1] * (v - rest) - law(p, v) - i) / (2e-7 + 0.05 * abs(i))
                    for v, i in points]

        plateau = points[0][1] if sign > 0 else points[-1][1]
        start = [plateau, 0.0, math.log(plateau), sign * rest, 1.5]
        p, cost = levenberg_marquardt(residuals, start)
        if not (0.5 < p[4] < 5):
            raise FitError(f"floating pair fit: slope factor {p[4]:.3g}")
        return {"c": p[0], "g": p[1], "is": math.exp(p[2]), "vt": p[3], "n": p[4],
                "rms": math.sqrt(cost / len(points))}

    mfp = pair_fit([(r[2], r[6]) for r in gp_up if gn0 + 0.1 < r[2] < vin - 0.1], +1, gp0)
    mfn = pair_fit([(r[3], r[6]) for r in gn_up if 0.15 < r[3] < gp0 - 0.1], -1, gn0)
    # the pair's conductance between the gates, from both plateaus' slopes
    g_pair = 0.5 * (-mfp["g"] + mfn["g"])

    # amplifier: current into GP and into GN as FB moves, both gates at rest
    xs = [r[4] - fb0 for r in fb_up]
    ea_p = fit_tanh_limited(xs, [r[6] for r in fb_up])
    ea_n = fit_tanh_limited(xs, [r[7] for r in fb_up])

    # power-good trips on the ramp
    uv_fall, uv_rise, ov_rise, ov_fall = pg_trips(
        read_table(os.path.join(folder, "pgramp.txt"), 4), vin)

    # power-good's delay and start-up blanking
    pg_delay, pg_blank = pg_timing(
        read_table(os.path.join(folder, "pgstep.txt"), 6), vin, uv_rise, 1.0e-6, 4.0e-6)

    # wake-up: BIAS_OK after EN_BIAS, VOUT's rise after EN_PASS
    wake = read_table(os.path.join(folder, "wake.txt"), 6)
    times = [r[0] for r in wake]
    vout = [r[1] for r in wake]
    final = vout[-1]

    def first(condition, after_s):
        for t, r in zip(times, wake):
            if t >= after_s and condition(r):
                return t
        raise FitError("wake-up: a crossing never came")

    t_bias = first(lambda r: r[5] > vin / 2, 0.5e-6) - 0.51e-6
    t10 = first(lambda r: r[1] > 0.1 * final, 6.5e-6)
    t90 = first(lambda r: r[1] > 0.9 * final, 6.5e-6)
    if abs(final - vout0) > 0.01:
        raise FitError(f"wake-up ends at {final:.4g} V, not at the rest point {vout0:.4g} V")

    par.update({
        "VIN_V": vin, "VREF_V": vref_v, "UT_V": thermal_v,
        "VOUT0_V": vout0, "GP0_V": gp0, "GN0_V": gn0, "FB0_V": fb0,
        "EA_OFFSET_V": fb0 - vref_v,
        "R_LADDER_UP_OHM": 1 / g_up, "R_LADDER_DOWN_OHM": 1 / g_down,
        "C_OUT_F": c_out, "C_BENCH_F": bench_load_f,
        "C_GP_F": gate_c["p"][0], "C_GP_ON_F": gate_c["p"][1],
        "C_GN_F": gate_c["n"][0], "C_GN_ON_F": gate_c["n"][1], "C_FB_F": c_fb, "C_FF_F": c_ff,
        "C_GD_P_F": miller["p"]["cd"], "C_MILLER_P_F": miller["p"]["cc"], "R_MILLER_P_OHM": miller["p"]["rz"],
        "C_GD_N_F": miller["n"]["cd"], "C_MILLER_N_F": miller["n"]["cc"], "R_MILLER_N_OHM": miller["n"]["rz"],
        "MP_IS_A": mp["is"], "MP_VT_V": mp["vt"], "MP_N": mp["n"], "MP_THETA": mp["theta"],
        "MP_LAMBDA_PER_V": lambda_p,
        "MN_IS_A": mn["is"], "MN_VT_V": mn["vt"], "MN_N": mn["n"], "MN_THETA": mn["theta"],
        "MN_LAMBDA_PER_V": lambda_n,
        "MFP_IS_A": mfp["is"], "MFP_VT_V": mfp["vt"], "MFP_N": mfp["n"],
        "MFN_IS_A": mfn["is"], "MFN_VT_V": mfn["vt"], "MFN_N": mfn["n"],
        "G_PAIR_S": g_pair,
        "EA_GP_GM_S": ea_p["gm"], "EA_GP_RISE_A": ea_p["up"], "EA_GP_FALL_A": ea_p["down"],
        "EA_GN_GM_S": ea_n["gm"], "EA_GN_RISE_A": ea_n["up"], "EA_GN_FALL_A": ea_n["down"],
        "EA_GP_TAU_S": lag["p"], "EA_GN_TAU_S": lag["n"],
        "PG_UV_FALL_V": uv_fall, "PG_UV_RISE_V": uv_rise,
        "PG_OV_RISE_V": ov_rise, "PG_OV_FALL_V": ov_fall,
        "PG_DELAY_S": pg_delay, "PG_BLANK_S": pg_blank,
        "BIAS_OK_DELAY_S": t_bias,
        "SOFTSTART_TAU_S": (t90 - t10) / math.log(9),
    })
    quality = {"mp_rms_log": mp["rms_log"], "mn_rms_log": mn["rms_log"],
               "mfp_rms": mfp["rms"], "mfn_rms": mfn["rms"]}
    return par, quality


# what each parameter is, in the order the file lists them
DESCRIPTIONS = [
    ("supply, reference and rest point at zero load", [
        ("VIN_V", "supply of the corner"),
        ("VREF_V", "bench reference, read from benches/loadstep.sp"),
        ("UT_V", "thermal voltage kT/q at the corner's temperature"),
        ("VOUT0_V", "VOUT at rest"), ("GP0_V", "GP at rest"), ("GN0_V", "GN at rest"),
        ("FB0_V", "FB at rest"), ("EA_OFFSET_V", "FB at rest less VREF"),
    ]),
    ("output node and ladder (AC admittances at rest)", [
        ("R_LADDER_UP_OHM", "ladder from VOUT to FB"), ("R_LADDER_DOWN_OHM", "ladder from FB to VSS"),
        ("C_OUT_F", "VOUT to ground, the macro's own"),
        ("C_BENCH_F", "the bench's capacitor on VOUT, read from benches/loadstep.sp"),
        ("C_FF_F", "VOUT to FB"), ("C_FB_F", "FB to ground"),
    ]),
    ("gates and their coupling to VOUT (AC admittances at rest and on, 10-300 MHz)", [
        ("C_GP_F", "GP to ground, fixed part"), ("C_GP_ON_F", "GP, change as MP's channel inverts"),
        ("C_GN_F", "GN to ground, fixed part"), ("C_GN_ON_F", "GN, change as MN's channel inverts"),
        ("C_GD_P_F", "VOUT to GP, direct"), ("C_MILLER_P_F", "VOUT to GP, Miller capacitor"),
        ("R_MILLER_P_OHM", "in series with it"),
        ("C_GD_N_F", "VOUT to GN, direct"), ("C_MILLER_N_F", "VOUT to GN, Miller capacitor"),
        ("R_MILLER_N_OHM", "in series with it"),
    ]),
    ("pass devices: EKV law at VOUT at rest, and Vds (slow sweeps)", [
        ("MP_IS_A", "MP"), ("MP_VT_V", "MP, on Vsg"), ("MP_N", "MP"), ("MP_THETA", "MP"),
        ("MP_LAMBDA_PER_V", "MP, per volt of Vsd"),
        ("MN_IS_A", "MN"), ("MN_VT_V", "MN, on Vgs"), ("MN_N", "MN"), ("MN_THETA", "MN"),
        ("MN_LAMBDA_PER_V", "MN, per volt of Vds"),
    ]),
    ("floating pair between GP and GN (slow sweeps)", [
        ("MFP_IS_A", "MFP, rises with GP"), ("MFP_VT_V", "MFP, on GP"), ("MFP_N", "MFP"),
        ("MFN_IS_A", "MFN, rises as GN falls"), ("MFN_VT_V", "MFN, on -GN"), ("MFN_N", "MFN"),
        ("G_PAIR_S", "conductance from GP to GN"),
    ]),
    ("error amplifier: output currents against FB (slow sweeps, AC)", [
        ("EA_GP_GM_S", "into GP"), ("EA_GP_RISE_A", "most added into GP"),
        ("EA_GP_FALL_A", "most taken from GP"),
        ("EA_GN_GM_S", "into GN"), ("EA_GN_RISE_A", "most added into GN"),
        ("EA_GN_FALL_A", "most taken from GN"),
        ("EA_GP_TAU_S", "each of two equal lags into GP"), ("EA_GN_TAU_S", "each of two into GN"),
    ]),
    ("power-good and wake-up (ramp, step and wake-up transients)", [
        ("PG_UV_FALL_V", "PG falls below"), ("PG_UV_RISE_V", "PG rises again above"),
        ("PG_OV_RISE_V", "PG falls above"), ("PG_OV_FALL_V", "PG rises again below"),
        ("PG_DELAY_S", "PG edge after VOUT's crossing"),
        ("PG_BLANK_S", "PG held low after release"),
        ("BIAS_OK_DELAY_S", "BIAS_OK after EN_BIAS"),
        ("SOFTSTART_TAU_S", "VOUT's 10-90% rise after release over ln 9"),
    ]),
]


def params_text(par, corner):
    listed = [name for _, group in DESCRIPTIONS for name, _ in group]
    if sorted(listed) != sorted(par):
        raise FitError("parameter list and descriptions differ: "
                       + ", ".join(sorted(set(listed) ^ set(par))))
    lines = [
        "// ldo_model_params.svh  generated by model/fit.py; do not edit",
        f"// Parameters of model/ldo_model.sv fitted at corner {corner} from the block",
        "// simulations of benches/model/blocks.sp (`make model-params` rewrites it",
        "// from the tt run). Four significant digits, SI units as each name says.",
        "",
        "// the model's fixed time step",
        "localparam real MODEL_STEP_NS = 0.1;",
    ]
    for title, group in DESCRIPTIONS:
        lines += ["", f"// {title}"]
        for name, about in group:
            lines.append(f"localparam real {name:<18} = {par[name]:.4g};  // {about}")
    return "\n".join(lines) + "\n"


# exit status of `compare` when the texts differ; 1 and 2 stay for errors
DIFFERS = 3


def first_difference(fitted, committed):
    """None when the two texts are equal, else the first differing line of
    each, numbered; a missing line shows as <end of file>."""
    a, b = fitted.splitlines(), committed.splitlines()
    for number in range(max(len(a), len(b))):
        left = a[number] if number < len(a) else "<end of file>"
        right = b[number] if number < len(b) else "<end of file>"
        if left != right:
            return number + 1, left, right
    return None


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "ports":
            with open(argv[2]) as handle:
                text = ports_netlist(handle.read())
            with open(argv[3], "w") as handle:
                handle.write(text)
        elif len(argv) == 6 and argv[1] == "step":
            root = os.path.dirname(os.path.dirname(os.path.abspath(argv[2])))
            with open(argv[2]) as handle:
                text = step_deck(handle.read(), root, argv[4], argv[5])
            with open(argv[3], "w") as handle:
                handle.write(text)
        elif len(argv) == 7 and argv[1] == "params":
            folder, out, temp, corner, loadstep = argv[2:7]
            with open(loadstep) as handle:
                deck = handle.read()
            par, quality = fit_all(folder, float(temp), bench_load_capacitance(deck),
                                   bench_reference(deck))
            text = params_text(par, corner)
            with open(out, "w") as handle:
                handle.write(text)
            for name, value in quality.items():
                print(f"fit quality {name}: {value:.3g}", file=sys.stderr)
        elif len(argv) == 4 and argv[1] == "compare":
            texts = []
            for path in argv[2:4]:
                with open(path) as handle:
                    texts.append(handle.read())
            found = first_difference(*texts)
            if found:
                number, left, right = found
                print(f"line {number} differs:\n  fit:       {left}\n  committed: {right}",
                      file=sys.stderr)
                return DIFFERS
        else:
            print("usage: fit.py ports IN OUT | step IN OUT VDD ISTEP | "
                  "params DIR OUT TEMP CORNER LOADSTEP_DECK | compare FITTED COMMITTED",
                  file=sys.stderr)
            return 2
    except (FitError, MeasureError, OSError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
