"""Independent device figures: the checks' own low-VDS sweep (checks/decks/dev_idvg.sp) and their
own code for the Y-function chain (the specification, section 3.7; "Extraction des paramètres
électriques sur les transistors CMOS de technologies avancées", section 2.1, equations 1 and 2
and the steps of its figure 1). The definitions (windows, regressions 1-3, the root search
for Vth2, the verification) are the ones savt's chain is specified by; the code is this file's.
savt's work/yfunc.tsv is judged against them row by row (dev_judge_table).

Nothing is imported from savt's product code or templates; the deck filler and the ngspice
runner are the checks' shared ones (checks/shared/). A check that cannot run raises
CheckError; the tests turn that into a failure, never a skip.
"""

import math
import re
from pathlib import Path

from shared.decimals import NUM
from shared.decks import fill
from shared.kit import pdk_root
from shared.ngspice import run_ngspice
from shared.tools import REPO, CheckError

DEV_TEMPS = (-40, 25, 125, 150)
DEV_VDS = 0.013            # V, magnitude
DEV_VG_STOP = 1.8          # V, magnitude
DEV_VG_STEP = 0.005        # V
DEV_FILES = {-40: "idvg_m40.txt", 25: "idvg_25.txt", 125: "idvg_125.txt", 150: "idvg_150.txt"}
DEV_STRESS = ("sa", "sb", "sd")   # the layout-stress instance parameters kept as placed

DEV_ABOVE = 0.3            # a window starts this far above its threshold (V)
DEV_EPS = 1e-9             # V, grid tolerance of a window's start
DEV_MIN_POINTS = 30        # points a window must hold
DEV_ROUNDS = 20            # window-following rounds before the chain gives up
DEV_MOVE = 0.05            # window start moved by this much either way (V)
DEV_SCAN_BELOW = 0.4       # the Vth2 scan starts this far below regression 1's Vth (V)
DEV_SCAN_ABOVE = 0.05      # ... and stops this far above it (V)
DEV_SCAN_GAP = 0.05        # ... or this far below the window's first point (V)
DEV_SCAN_STEP = 0.001      # V
DEV_HALVINGS = 60

# Key phrases of the reasons the chain gives for an undefined quantity (savt's report must give
# the same reason where savt writes `undefined`; "no self-consistent threshold" is the
# specification's wording, the shared definitions' step 5)
DEV_WHY_POINTS = "fewer than 30 points"
DEV_WHY_SLOPE = "slope not positive"
DEV_WHY_SETTLE = "did not settle"
DEV_WHY_NOROOT = "no self-consistent threshold"


def dev_polarity(model):
    if model.startswith("nfet"):
        return "n"
    if model.startswith("pfet"):
        return "p"
    raise CheckError(f"model {model!r} is neither an nfet nor a pfet")


def dev_label(dev):
    """`pfet_01v8_hvt 1/0.18 m=2 sa=0.265 sb=0.265 sd=0.28` for (model, w, l, m, sa, sb, sd)."""
    model, w, l, m = dev[:4]
    s = f"{model} {w:g}/{l:g}" + (f" m={m}" if m != 1 else "")
    return s + "".join(f" {k}={v:g}" for k, v in zip(DEV_STRESS, dev[4:]) if v is not None)


def read_wrdata(path, ncols):
    """Rows of floats from an ngspice wrdata file with one header line; every line must parse."""
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"sweep output {p} is missing")
    lines = p.read_text().splitlines()
    if not lines or not lines[0].split() or NUM.match(lines[0].split()[0]):
        raise CheckError(f"{p}:1: no header line")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if len(parts) != ncols or not all(NUM.match(x) for x in parts):
            raise CheckError(f"{p}:{n}: cannot read {line!r}")
        rows.append([float(x) for x in parts])
    if len(rows) < 10:
        raise CheckError(f"{p}: only {len(rows)} rows")
    return rows


def dev_deck(dev):
    """checks/decks/dev_idvg.sp filled for one device as placed: (model, w, l, m, sa, sb, sd),
    sa/sb/sd None where the netlist gives none."""
    model, w, l, m = dev[:4]
    sign = "" if dev_polarity(model) == "n" else "-"
    stress = "".join(f" {k}={v:g}" for k, v in zip(DEV_STRESS, dev[4:]) if v is not None)
    return fill("dev_idvg.sp", dict(pdk_root=pdk_root(), sign=sign, model=model, w_um=f"{w:g}",
                                    l_um=f"{l:g}", m=int(m), stress=stress))


_ANALYSIS_TEMP = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)


def dev_read_sweep(folder, stdout, polarity):
    """{temp: (|VG| list, |ID| list)} from one run of dev_idvg.sp. The temperature of every
    analysis is checked twice: the four `Doing analysis at TEMP` lines ngspice prints, in order,
    and the deck's sensor (a B-source of value `temper`) in every row of every file. The gate
    sweep must run 0 to 1.8 V in 5 mV steps with the device's signs, and the current at its end
    must flow the way the device conducts."""
    temps = [float(t) for t in _ANALYSIS_TEMP.findall(stdout)]
    if len(temps) != len(DEV_TEMPS) or any(abs(a - b) > 1e-6 for a, b in zip(temps, DEV_TEMPS)):
        raise CheckError(f"{folder}: ngspice ran its analyses at {temps} C, not at {list(DEV_TEMPS)} C")
    sgn = 1.0 if polarity == "n" else -1.0
    npts = round(DEV_VG_STOP / DEV_VG_STEP) + 1
    out = {}
    for t in DEV_TEMPS:
        f = Path(folder) / DEV_FILES[t]
        rows = read_wrdata(f, 4)
        if len(rows) != npts:
            raise CheckError(f"{f}: {len(rows)} rows, not {npts}")
        for n, r in enumerate(rows, 2):
            if abs(r[3] - t) > 1e-6:
                raise CheckError(f"{f}:{n}: temperature sensor reads {r[3]} C, not {t} C")
            if abs(sgn * r[1] - (n - 2) * DEV_VG_STEP) > 1e-9:
                raise CheckError(f"{f}:{n}: gate at {r[1]} V, not {sgn * (n - 2) * DEV_VG_STEP:.3f} V")
        if not sgn * rows[-1][2] < 0:
            raise CheckError(f"{f}: drain current {rows[-1][2]} A at the sweep's end has the wrong sign")
        out[t] = ([abs(r[1]) for r in rows], [abs(r[2]) for r in rows])
    return out


def dev_sweep(dev, folder):
    """Runs checks/decks/dev_idvg.sp on one device in folder; {temp: (|VG|, |ID|)}."""
    stdout = run_ngspice(dev_deck(dev), folder, "dev_idvg")
    return dev_read_sweep(folder, stdout, dev_polarity(dev[0]))


def deriv3(x, f):
    """df/dx by three-point formulas on the given points: central (Lagrange, for any spacing)
    on interior points, one-sided three-point at the two ends."""
    n = len(x)
    if n < 3:
        raise CheckError("a three-point derivative needs three points")
    d = [0.0] * n
    for i in range(1, n - 1):
        h1, h2 = x[i] - x[i - 1], x[i + 1] - x[i]
        d[i] = (-h2 / (h1 * (h1 + h2)) * f[i - 1] + (h2 - h1) / (h1 * h2) * f[i]
                + h1 / (h2 * (h1 + h2)) * f[i + 1])
    h1, h2 = x[1] - x[0], x[2] - x[1]
    d[0] = (-(2 * h1 + h2) / (h1 * (h1 + h2)) * f[0] + (h1 + h2) / (h1 * h2) * f[1]
            - h1 / (h2 * (h1 + h2)) * f[2])
    h1, h2 = x[-2] - x[-3], x[-1] - x[-2]
    d[-1] = (h2 / (h1 * (h1 + h2)) * f[-3] - (h1 + h2) / (h1 * h2) * f[-2]
             + (h1 + 2 * h2) / (h2 * (h1 + h2)) * f[-1])
    return d


def line_fit(xs, ys):
    """Least-squares straight line y = a x + c (centred sums); returns (a, c)."""
    n = len(xs)
    xm, ym = sum(xs) / n, sum(ys) / n
    sxx = sum((x - xm) ** 2 for x in xs)
    if not sxx > 0:
        raise CheckError("a straight-line fit over a single abscissa")
    a = sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / sxx
    return a, ym - a * xm


def first_index(values, key=lambda v: v):
    """Index of the greatest value; the first one where several are equal."""
    best = None
    for k, v in enumerate(values):
        if best is None or key(v) > key(values[best]):
            best = k
    return best


def nearest_root(roots, target):
    """The root nearest target; the lower one where two are equally near."""
    return min(sorted(roots), key=lambda r: abs(r - target)) if roots else None


class _Undefined(Exception):
    """A chain quantity that is undefined, with the reason."""


class _Window:
    """One fixed window of regressions 2 and 3: the curve's points at the given indices.

    Regression 2 fits 1/x on (VD/ID, -1, -x), x = VG - V, unweighted. Those three regressors
    span the same space as (VD/ID, 1, VG) whatever V is, so the least-squares problem has one
    matrix per window: it is factored once here (modified Gram-Schmidt, twice, on unit-norm
    columns) and each trial V only projects its right-hand side 1/x."""

    def __init__(self, curve, idx):
        self.idx = idx
        self.vg = [curve.vg[i] for i in idx]
        self.y = [curve.y[i] for i in idx]
        cols = [[DEV_VDS / curve.id[i] for i in idx], [1.0] * len(idx), list(self.vg)]
        self.scale = [math.sqrt(sum(v * v for v in c)) for c in cols]
        cols = [[v / s for v in c] for c, s in zip(cols, self.scale)]
        q, r = [], [[0.0] * 3 for _ in range(3)]
        for j, c in enumerate(cols):
            v = list(c)
            for _ in range(2):
                for k in range(j):
                    p = sum(a * b for a, b in zip(q[k], v))
                    r[k][j] += p
                    v = [a - p * b for a, b in zip(v, q[k])]
            nv = math.sqrt(sum(a * a for a in v))
            if not nv > 1e-12:
                raise CheckError("regression 2's regressors are dependent on this window")
            r[j][j] = nv
            q.append([a / nv for a in v])
        self.q, self.r = q, r
        n = len(self.vg)
        self.vm = sum(self.vg) / n
        self.dv = [v - self.vm for v in self.vg]
        self.sxx = sum(d * d for d in self.dv)

    def first(self):
        return self.vg[0]

    def reg2(self, v0):
        """(b, theta1, theta2) at trial threshold v0."""
        t = [1.0 / (v - v0) for v in self.vg]
        qt = [sum(a * b for a, b in zip(qk, t)) for qk in self.q]
        z = [0.0, 0.0, 0.0]
        for j in (2, 1, 0):
            z[j] = (qt[j] - sum(self.r[j][k] * z[k] for k in range(j + 1, 3))) / self.r[j][j]
        p, c0, c1 = (z[k] / self.scale[k] for k in range(3))   # 1/x = p VD/ID + c0 + c1 VG
        theta2 = -c1
        return p, theta2 * v0 - c0, theta2

    def reg3(self, v0, theta2):
        """(V', beta2) of the straight line through Y2 = Y sqrt(1 - theta2 x^2); None where
        1 - theta2 x^2 is not positive at a window point or the line does not rise."""
        y2 = []
        for v, y in zip(self.vg, self.y):
            s = 1.0 - theta2 * (v - v0) ** 2
            if not s > 0:
                return None
            y2.append(y * math.sqrt(s))
        a2 = sum(d * y for d, y in zip(self.dv, y2)) / self.sxx
        if not a2 > 0:
            return None
        return self.vm - (sum(y2) / len(y2)) / a2, a2 * a2 / DEV_VDS

    def f(self, v0):
        """F(V) = V' - V, None where undefined."""
        r = self.reg3(v0, self.reg2(v0)[2])
        return None if r is None else r[0] - v0

    def roots(self, vth1):
        """Every root of F on the scan from vth1 - 0.4 V in 1 mV steps up to the lesser of
        vth1 + 0.05 V and the window's first point - 0.05 V, each sign change between finite
        neighbours bisected 60 times. Returns (roots, scan range)."""
        top = min(vth1 + DEV_SCAN_ABOVE, self.first() - DEV_SCAN_GAP)
        grid = []
        k = 0
        while True:
            v = vth1 - DEV_SCAN_BELOW + k * DEV_SCAN_STEP
            if v > top:
                break
            grid.append((v, self.f(v)))
            k += 1
        out = []
        for n, (va, fa) in enumerate(grid):
            if fa == 0.0:
                out.append(va)
                continue
            if n + 1 == len(grid):
                break
            vb, fb = grid[n + 1]
            if fa is None or fb is None or fb == 0.0 or (fa < 0) == (fb < 0):
                continue
            lo, hi, flo = va, vb, fa
            for _ in range(DEV_HALVINGS):
                mid = 0.5 * (lo + hi)
                fm = self.f(mid)
                if fm is None:
                    break
                if (fm < 0) == (flo < 0):
                    lo, flo = mid, fm
                else:
                    hi = mid
            else:
                out.append(0.5 * (lo + hi))
        return out, (vth1 - DEV_SCAN_BELOW, grid[-1][0] if grid else None)


class _Curve:
    def __init__(self, vg, idd):
        if len(vg) != len(idd) or len(vg) < DEV_MIN_POINTS:
            raise CheckError(f"a curve of {len(vg)} gate and {len(idd)} current points")
        for a, b in zip(vg, vg[1:]):
            if not b > a:
                raise CheckError("gate voltage does not increase along the curve")
        self.vg, self.id = list(vg), list(idd)
        self.gm = deriv3(self.vg, self.id)
        self.valid = [k for k in range(len(vg)) if self.gm[k] > 0 and self.id[k] > 0]
        ok = set(self.valid)
        self.y = [self.id[k] / math.sqrt(self.gm[k]) if k in ok else None for k in range(len(vg))]
        if not self.valid:
            raise CheckError("no point of the curve has gm > 0 and ID > 0")

    def window_from(self, vstart):
        """Indices of the valid points with VG >= vstart (to 1e-9 V), up to the sweep's end."""
        return [k for k in self.valid if self.vg[k] >= vstart - DEV_EPS]

    def window(self, v):
        return self.window_from(v + DEV_ABOVE)

    def line(self, idx):
        if len(idx) < DEV_MIN_POINTS:
            start = f"{self.vg[idx[0]]:.3f} V" if idx else "past the sweep's end"
            raise _Undefined(f"{DEV_WHY_POINTS} in the window from {start} ({len(idx)})")
        a, c = line_fit([self.vg[k] for k in idx], [self.y[k] for k in idx])
        if not a > 0:
            raise _Undefined(f"Y's {DEV_WHY_SLOPE} in the window from {self.vg[idx[0]]:.3f} V")
        return -c / a, a * a / DEV_VDS

    def regression1(self):
        """(Vth, beta, window) of regression 1, the window following Vth from the gm peak."""
        peak = self.valid[first_index([self.gm[k] for k in self.valid])]
        win = [k for k in self.valid if k >= peak]
        for _ in range(DEV_ROUNDS):
            vth, beta = self.line(win)
            nxt = self.window(vth)
            if nxt and nxt[0] == win[0]:
                return vth, beta, win
            win = nxt
        raise _Undefined(f"regression 1's window {DEV_WHY_SETTLE} in {DEV_ROUNDS} rounds")

    def vth2_on(self, idx, vth1):
        if len(idx) < DEV_MIN_POINTS:
            start = f"{self.vg[idx[0]]:.3f} V" if idx else "past the sweep's end"
            raise _Undefined(f"{DEV_WHY_POINTS} in the window from {start} ({len(idx)})")
        w = _Window(self, idx)
        roots, (lo, hi) = w.roots(vth1)
        if not roots:
            span = f"{lo:.3f} to {hi:.3f} V" if hi is not None else f"an empty scan from {lo:.3f} V"
            raise _Undefined(f"{DEV_WHY_NOROOT} in {span} on the window from {w.first():.3f} V")
        return nearest_root(roots, vth1), w


def y_chain(vg, idd):
    """The Y-function chain on one low-VDS curve (|VG| and |ID| lists, VD = 13 mV).

    Returns a dict: vth, beta, w1 (from, to), dvth_wm_mv, dvth_wp_mv, li_min, li_max (regression
    1); vth2, beta2, theta1, theta2, w23 (from, to), dvth2_wm_mv, dvth2_wp_mv (regressions 2
    and 3 at V = Vth2); rebuild_id_pct, rebuild_gm_pct (the verification); and `why`:
    {quantity: reason} for each quantity that is None (undefined)."""
    c = _Curve(vg, idd)
    keys1 = ("vth", "beta", "w1", "dvth_wm_mv", "dvth_wp_mv", "li_min", "li_max")
    keys2 = ("vth2", "beta2", "theta1", "theta2", "w23", "dvth2_wm_mv", "dvth2_wp_mv",
             "rebuild_id_pct", "rebuild_gm_pct")
    out = {k: None for k in keys1 + keys2}
    out["why"] = {}
    try:
        vth, beta, win = c.regression1()
    except _Undefined as e:
        out["why"] = {k: str(e) for k in keys1 + keys2}
        return out
    out.update(vth=vth, beta=beta, w1=(c.vg[win[0]], c.vg[win[-1]]))
    for key, move in (("dvth_wm_mv", -DEV_MOVE), ("dvth_wp_mv", DEV_MOVE)):
        try:
            out[key] = (c.line(c.window_from(vth + DEV_ABOVE + move))[0] - vth) * 1e3
        except _Undefined as e:
            out["why"][key] = str(e)
    wv = [c.vg[k] for k in win]
    wy = [c.y[k] for k in win]
    li = [v - y / d if d != 0 else None for v, y, d in zip(wv, wy, deriv3(wv, wy))]
    if None in li:
        out["why"]["li_min"] = out["why"]["li_max"] = "dY/dVG is zero at a window point"
    else:
        out.update(li_min=min(li), li_max=max(li))
    try:
        idx = c.window(vth)
        for _ in range(DEV_ROUNDS):
            vth2, w = c.vth2_on(idx, vth)
            nxt = c.window(vth2)
            if nxt and nxt[0] == idx[0]:
                break
            idx = nxt
        else:
            raise _Undefined(f"the Vth2 window {DEV_WHY_SETTLE} in {DEV_ROUNDS} rounds")
    except _Undefined as e:
        out["why"].update({k: str(e) for k in keys2})
        return out
    _, theta1, theta2 = w.reg2(vth2)
    r3 = w.reg3(vth2, theta2)
    if r3 is None:
        out["why"].update({k: "regression 3 undefined at Vth2" for k in keys2})
        return out
    out.update(vth2=vth2, beta2=r3[1], theta1=theta1, theta2=theta2, w23=(w.first(), w.vg[-1]))
    for key, move in (("dvth2_wm_mv", -DEV_MOVE), ("dvth2_wp_mv", DEV_MOVE)):
        try:
            out[key] = (c.vth2_on(c.window(vth2 + move), vth)[0] - vth2) * 1e3
        except _Undefined as e:
            out["why"][key] = str(e)
    eid = egm = 0.0
    for k in idx:
        x = c.vg[k] - vth2
        den = 1 + theta1 * x + theta2 * x * x
        i_r = r3[1] * DEV_VDS * x / den
        g_r = r3[1] * DEV_VDS * (1 - theta2 * x * x) / (den * den)
        eid = max(eid, abs(i_r / c.id[k] - 1))
        egm = max(egm, abs(g_r / c.gm[k] - 1))
    out.update(rebuild_id_pct=eid * 100, rebuild_gm_pct=egm * 100)
    return out


# --------------------------------------------------------------------------------------------
# Device figures: savt's work/yfunc.tsv against the checks' own sweep and chain

# The columns of work/yfunc.tsv, in order (the data-flow contract of `savt extract`)
YFUNC_COLUMNS = (
    "model w_um l_um m sa sb sd temp_c vth_v beta_a_per_v2 theta1_per_v theta2_per_v2 vth2_v "
    "fit_vth_v beta2_a_per_v2 polarity device w1_from_v w23_from_v vg_end_v dvth_wm_mv dvth_wp_mv "
    "dvth2_wm_mv dvth2_wp_mv li_min_v li_max_v rebuild_id_pct rebuild_gm_pct fit_beta_a_per_v2 "
    "fit_theta1_per_v fit_theta2_per_v2 run").split()
YFUNC_FIGURES = tuple(c for c in YFUNC_COLUMNS[8:-1] if c not in ("polarity", "device"))
UNDEFINED = "undefined"
# (quantity, column, kind, limit): the specification's figures, section 5.1: 2 mV on a
# threshold, 5 % on beta, theta1 and theta2 (relative to the magnitude of the checks' own value)
DEV_JUDGED = (("vth", "vth_v", "abs", 0.002), ("beta", "beta_a_per_v2", "rel", 0.05),
              ("theta1", "theta1_per_v", "rel", 0.05), ("theta2", "theta2_per_v2", "rel", 0.05),
              ("vth2", "vth2_v", "abs", 0.002), ("beta2", "beta2_a_per_v2", "rel", 0.05))


def _key(x):
    return round(x, 6)


def read_yfunc(path):
    """{(model, w, l, m, sa, sb, sd, temp): row} from savt's yfunc.tsv, every line parsed.

    The header must be the contract's columns in order. Figures are numbers or `undefined`
    (kept as None); sa/sb/sd are numbers or `-` (None); the device label must name the same
    model, W/L, m and sa/sb/sd as the columns; polarity must be the model's. Lines starting
    with `#` before the header are notes (a planted test copy says so on its first line)."""
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"{p} is missing")
    lines = p.read_text().splitlines()
    n0 = 0
    while n0 < len(lines) and lines[n0].startswith("#"):
        n0 += 1
    if n0 == len(lines) or lines[n0].split("\t") != YFUNC_COLUMNS:
        raise CheckError(f"{p}:{n0 + 1}: header is not the {len(YFUNC_COLUMNS)} columns "
                         + " ".join(YFUNC_COLUMNS))
    out = {}
    for n, line in enumerate(lines[n0 + 1:], n0 + 2):
        f = line.split("\t")
        if len(f) != len(YFUNC_COLUMNS):
            raise CheckError(f"{p}:{n}: {len(f)} fields, not {len(YFUNC_COLUMNS)}")
        row = dict(zip(YFUNC_COLUMNS, f))
        where = f"{p}:{n}"

        def num(col, allow=()):
            s = row[col]
            if s in allow:
                return None
            if not NUM.match(s):
                raise CheckError(f"{where}: {col} {s!r} is not a number")
            return float(s)

        for col in ("w_um", "l_um", "temp_c"):
            row[col] = num(col)
        if not re.fullmatch(r"[1-9]\d*", row["m"]):
            raise CheckError(f"{where}: m {row['m']!r} is not a positive integer")
        row["m"] = int(row["m"])
        for col in DEV_STRESS:
            row[col] = num(col, ("-",))
        for col in YFUNC_FIGURES:
            row[col] = num(col, (UNDEFINED,))
        if not re.fullmatch(r"[a-z0-9_]+", row["model"]) or row["polarity"] != dev_polarity(row["model"]):
            raise CheckError(f"{where}: model {row['model']!r} with polarity {row['polarity']!r}")
        if not re.fullmatch(r"\S+", row["run"]):
            raise CheckError(f"{where}: run {row['run']!r}")
        dev = (row["model"], _key(row["w_um"]), _key(row["l_um"]), row["m"],
               *(None if row[c] is None else _key(row[c]) for c in DEV_STRESS))
        words = row["device"].split(" ")
        given = {}
        for w in words[2:]:
            k, _, v = w.partition("=")
            if k not in ("m",) + DEV_STRESS or k in given or not NUM.match(v):
                raise CheckError(f"{where}: device label {row['device']!r}")
            given[k] = float(v)
        wl = words[1].split("/") if len(words) > 1 else []
        if (words[0] != row["model"] or len(wl) != 2 or not all(NUM.match(x) for x in wl)
                or (_key(float(wl[0])), _key(float(wl[1]))) != dev[1:3]
                or given.get("m", 1) != row["m"]
                or tuple(None if k not in given else _key(given[k]) for k in DEV_STRESS) != dev[4:]):
            raise CheckError(f"{where}: device label {row['device']!r} does not name the row's "
                             f"device {dev_label(dev)}")
        key = dev + (row["temp_c"],)
        if key in out:
            raise CheckError(f"{where}: a second row for {dev_label(dev)} at {row['temp_c']:g} C")
        row["line"] = n
        out[key] = row
    if not out:
        raise CheckError(f"{p}: no rows")
    return out


def _spice_value(s, where):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", s.lower())
    if not m:
        raise CheckError(f"{where}: {s!r} is not a number")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale[m.group(2)]


def _netlist_lines(path):
    """(line number, text) with `+` continuation lines joined."""
    out = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        if raw.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + raw[1:])
        else:
            out.append((n, raw))
    return out


# instance parameters of a kit netlist line that do not change the device as swept: CDL
# `topography`, `area`, `perim` (ngspice ignores them); `mult=1`
_IGNORED = ("topography", "area", "perim")


def kit_cell_devices(twins=None, files=None):
    """{(model, w, l, m, sa, sb, sd): [cells]} of every transistor in the cells the list file
    names, read by the checks' own code from the kit's hd SPICE netlist (`X` lines, sizes in
    the models' 1u scale) and the hdll CDL (`M` lines, microns, `m=`, `sa/sb/sd`). files:
    {"hd": path, "hdll": path} in place of the kit's (tests)."""
    twins = Path(twins) if twins else REPO / "lists" / "twins.txt"
    if not twins.is_file():
        raise CheckError(f"cell list {twins} is missing")
    cells = set()
    for n, line in enumerate(twins.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if words and not all(re.fullmatch(r"sky130_fd_sc_hdl?l?__\w+", w) for w in words):
            raise CheckError(f"{twins}:{n}: cannot read {line!r}")
        cells.update(words)
    if files is None:
        root = pdk_root()
        files = {"hd": Path(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
                 "hdll": Path(root, "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl")}
    devs = {}
    for lib, path in files.items():
        if not path.is_file():
            raise CheckError(f"kit netlist {path} is missing")
        cell = None
        seen = set()
        for n, line in _netlist_lines(path):
            words = line.split()
            where = f"{path}:{n}"
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1] if words[1] in cells else None
                continue
            if words[0].lower() == ".ends":
                if cell:
                    seen.add(cell)
                cell = None
                continue
            if cell is None:
                continue
            if words[0][0] not in "xXmM" or len(words) < 7:
                raise CheckError(f"{where}: unexpected line in {cell}: {line!r}")
            model = words[5].replace("sky130_fd_pr__", "")
            par = {}
            for w in words[6:]:
                k, eq, v = w.partition("=")
                if not eq or k.lower() in par:
                    raise CheckError(f"{where}: cannot read {w!r}")
                par[k.lower()] = v
            unknown = set(par) - {"w", "l", "m", "mult"} - set(DEV_STRESS) - set(_IGNORED)
            if unknown or "w" not in par or "l" not in par:
                raise CheckError(f"{where}: parameters {sorted(unknown)} (or no w/l): the check "
                                 "cannot sweep this device as placed")
            if "mult" in par and _spice_value(par["mult"], where) != 1:
                raise CheckError(f"{where}: mult={par['mult']}")
            m = _spice_value(par.get("m", "1"), where)
            if m != int(m) or m < 1:
                raise CheckError(f"{where}: m={par['m']}")
            dev = (model, _key(_spice_value(par["w"], where)), _key(_spice_value(par["l"], where)),
                   int(m), *(_key(_spice_value(par[k], where)) if k in par else None for k in DEV_STRESS))
            dev_polarity(model)
            devs.setdefault(dev, []).append(cell)
        want = {c for c in cells if c.startswith(f"sky130_fd_sc_{lib}__")}
        if want - seen:
            raise CheckError(f"{path}: no complete subcircuit {sorted(want - seen)}")
    return {d: sorted(set(c)) for d, c in devs.items()}


def savt_reason_finder(report):
    """A function (label, temp, phrase) -> bool: does savt's device report give that reason?
    It does where a paragraph of the report (lines between blank lines) names the device label
    and holds a line with the phrase and the temperature."""
    p = Path(report)
    text = p.read_text() if p.is_file() else None

    def given(label, temp, phrase):
        if text is None:
            return False
        lab = re.compile(rf"(?<!\S){re.escape(label)}(?![\w./]|\s+\w+=)")
        tmp = re.compile(rf"(?<![\w.+-]){re.escape(f'{temp:g}')}(?![\w.])")
        for block in re.split(r"\n\s*\n", text):
            lines = block.splitlines()
            if any(lab.search(x) for x in lines) and any(
                    phrase.lower() in x.lower() and tmp.search(x) for x in lines):
                return True
        return False

    return given


def _why_phrase(reason):
    for ph in (DEV_WHY_NOROOT, DEV_WHY_SETTLE, DEV_WHY_POINTS, DEV_WHY_SLOPE):
        if ph in reason:
            return ph
    return reason


def dev_judge(row, own, reason_given, label, temp):
    """One savt row against the checks' own chain on the same device and temperature.
    Returns [(quantity, column, savt, own, difference, limit, kind, passes, note)]: difference
    in V for a threshold, relative to |own| otherwise. A quantity savt writes `undefined` passes
    only where the check finds it undefined too and savt's report gives the check's reason."""
    out = []
    for q, col, kind, lim in DEV_JUDGED:
        s, o = row[col], own[q]
        if s is None or o is None:
            if s is None and o is None:
                ph = _why_phrase(own["why"].get(q, ""))
                ok = reason_given(label, temp, ph)
                note = (f"undefined in both; the check: {own['why'].get(q)}; savt's report "
                        + ("gives" if ok else "does not give") + f" '{ph}'")
            elif s is None:
                ok, note = False, "savt writes undefined, the check finds a number"
            else:
                ok, note = False, f"the check finds it undefined: {own['why'].get(q)}"
            out.append((q, col, s, o, None, lim, kind, ok, note))
            continue
        if kind == "abs":
            d = s - o
        elif o != 0:
            d = (s - o) / abs(o)
        else:
            d = 0.0 if s == 0 else math.inf
        out.append((q, col, s, o, d, lim, kind, abs(d) <= lim, ""))
    return out


def dev_judge_table(rows, own, required, reason_given):
    """Every row of savt's table against the checks' own chain, and every required (device,
    temperature) present. own: {device: {temp: y_chain result}}; required: iterable of
    (device, temp). Returns (judged, failures): judged is [(key, row, dev_judge list)]."""
    failures, judged = [], []
    for dev, t in sorted(required, key=lambda k: (dev_label(k[0]), k[1])):
        if dev + (float(t),) not in rows:
            failures.append(f"no row for {dev_label(dev)} at {t:g} C")
    for key in sorted(rows, key=lambda k: (dev_label(k[:7]), k[7])):
        row, dev, t = rows[key], key[:7], key[7]
        label = dev_label(dev)
        mine = own.get(dev, {}).get(int(t)) if t == int(t) else None
        if mine is None:
            failures.append(f"line {row['line']}: {label} at {t:g} C: the check has no curve there "
                            f"(it sweeps {', '.join(str(x) for x in DEV_TEMPS)} C)")
            continue
        res = dev_judge(row, mine, reason_given, label, t)
        judged.append((key, row, res))
        for q, col, s, o, d, lim, kind, ok, note in res:
            if not ok:
                lim_s = f"{lim * 1e3:g} mV" if kind == "abs" else f"{lim * 100:g} %"
                diff = ("" if d is None else f", off by {d * 1e3:+.3f} mV" if kind == "abs"
                        else f", off by {d * 100:+.2f} %")
                failures.append(f"line {row['line']}: {label} at {t:g} C: {col} savt {s} check {o}"
                                f"{diff} (limit {lim_s}){'; ' + note if note else ''}")
    return judged, failures
