"""Independent device check (the specification, sections 3.7 and 5.1).

Every row of savt's work/yfunc.tsv (every device and temperature) against the checks' own
Y-function chain (judge_device.y_chain) on the checks' own sweep of the same device as placed
(checks/decks/dev_idvg.sp: tt models, VDS 13 mV, VG 0 to 1.8 V in 5 mV steps, pfets with pfet
signs, sa/sb/sd where the hdll netlist gives them, -40/25/125/150 C, each analysis temperature
read back from ngspice's printout and from a `temper` sensor). The chain is the same definition
as savt's ("Extraction des paramètres électriques sur les transistors CMOS de technologies
avancées", section 2.1 and its figure 1: regression 1 through Y = ID/sqrt(gm), regression 2 for
theta1 and theta2, regression 3 and the root search for Vth2, the verification), in this
project's own Python code, so a method error in savt's code shows as a difference.

Judged, at the specification's figures (section 5.1): vth_v and vth2_v within 2 mV; beta, theta1,
theta2 and beta2 within 5 % of the magnitude of the check's value. A quantity savt writes
`undefined` passes only where the check finds it undefined too and savt's device report gives
the check's reason. Every device the listed cells use (the checks' own reading of the kit's hd
and hdll netlists) must have a row at each of the four temperatures; a row the check cannot
judge (another temperature) fails. Writes REPORT.
"""
import importlib.util
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_device as J  # noqa: E402
from madeup import analytic_curve  # noqa: E402
from shared.tools import CheckError, REPO, REPORTS, run_folder  # noqa: E402

YFUNC = REPO / "work" / "yfunc.tsv"
SAVT_REPORT = REPORTS / "device-report.txt"   # savt's reasons for `undefined`
REPORT = REPORTS / "device-check.txt"         # this check's report
CASE_PY = REPO / "tests" / "cases" / "yfunc_checkcase.py"
CASE_TSV = REPO / "tests" / "cases" / "yfunc_checkcase.tsv"


def _fail(e):
    pytest.fail(str(e), pytrace=False)


# ----------------------------------------------------------------------------- savt's table


def _sweep_all(folder, devs):
    def one(dev):
        sub = folder / J.dev_label(dev).replace(" ", "_").replace("/", "-")
        sub.mkdir()
        return dev, J.dev_sweep(dev, sub)

    with ThreadPoolExecutor(max_workers=2) as ex:   # at most two ngspice processes
        return dict(ex.map(one, devs))


def _rel(p):
    try:
        return str(Path(p).relative_to(REPO))
    except ValueError:
        return str(p)


def _fmt(q, v):
    if v is None:
        return J.UNDEFINED
    return f"{v:.5f}" if q in ("vth", "vth2", "theta1", "theta2") else f"{v:.5e}"


def report_lines(judged, failures, folder, kit):
    runs = sorted({row["run"] for _, row, _ in judged})
    out = [f"Independent device check (checks/test_indep_device.py), own run "
           f"{_rel(folder)}: savt's {_rel(YFUNC)} (savt run "
           f"{', '.join(runs) or 'none'}) against the checks' own sweep (checks/decks/dev_idvg.sp) "
           "and their own Y-function chain (checks/judge_device.py, y_chain).",
           "Limits (the specification, section 5.1): vth_v and vth2_v within 2 mV; beta, theta1, "
           "theta2, beta2 within 5 % of the magnitude of the check's value.",
           "150 C lies outside the models' -40 to 125 C range: the 150 C rows (marked *) "
           "extrapolate the models.", ""]
    last = None
    for key, row, res in judged:
        dev, t = key[:7], key[7]
        if dev != last:
            cells = ", ".join(kit.get(dev, [])) or "no listed cell"
            out += ([""] if last else []) + [f"{J.dev_label(dev)} (in {cells})",
                    "   T/C  column           savt          check         difference   limit   verdict"]
            last = dev
        for q, col, s, o, d, lim, kind, ok, note in res:
            if d is None:
                diff = "-"
            elif kind == "abs":
                diff = f"{d * 1e3:+.3f} mV"
            else:
                diff = f"{d * 100:+.3f} %"
            lim_s = f"{lim * 1e3:g} mV" if kind == "abs" else f"{lim * 100:g} %"
            tt = f"{t:g}" + ("*" if t > 125 else "")
            out.append(f"  {tt:>5}  {col:15s} {_fmt(q, s):>13} {_fmt(q, o):>13}  {diff:>12}  "
                       f"{lim_s:>5}   {'pass' if ok else 'FAIL'}" + (f"  ({note})" if note else ""))
    out.append("")
    if failures:
        out.append(f"{len(failures)} failure(s):")
        out += [f"  {f}" for f in failures]
    else:
        out.append(f"Every one of the {len(judged)} rows passes; every listed device has its four rows.")
    return out


def test_devices_against_savt():
    """Every row of savt's table against the check's own sweep and chain; every device of the
    listed cells present at every temperature."""
    try:
        rows = J.read_yfunc(YFUNC)
        kit = J.kit_cell_devices()
        devs = sorted(set(kit) | {k[:7] for k in rows}, key=J.dev_label)
        folder = run_folder("devices")
        curves = _sweep_all(folder, devs)
        own = {d: {t: J.y_chain(*curves[d][t]) for t in J.DEV_TEMPS} for d in devs}
        error = None
    except CheckError as e:
        error = e
    if error:
        _fail(f"the device check cannot run: {error}")
    required = [(d, t) for d in kit for t in J.DEV_TEMPS]
    judged, failures = J.dev_judge_table(rows, own, required, J.savt_reason_finder(SAVT_REPORT))
    failures = [f"{YFUNC}: {f}" for f in failures]
    text = "\n".join(report_lines(judged, failures, folder, kit)) + "\n"
    (folder / "device-check.txt").write_text(text)
    REPORT.write_text(text)
    print(text)
    assert not failures, "\n".join(failures)


# ----------------------------------------------------------------------------- the chain itself


@pytest.mark.parametrize("vth,beta,t1,t2", [
    (0.70, 8e-4, 0.45, 0.0),      # theta2 = 0
    (0.70, 8e-4, 0.45, 0.13),     # theta2 > 0
    (0.87, 2.8e-4, -0.27, 0.42),  # theta1 < 0 (as the kit's pfet_01v8_hvt shows)
    (0.60, 1.8e-4, -0.43, 0.28),
])
def test_chain_recovers_analytic_curves(vth, beta, t1, t2):
    """The chain on ID = beta VD x/(1 + theta1 x + theta2 x^2) in 5 mV steps (a smooth
    exponential join below Vth + 50 mV): Vth2 within 0.2 mV and beta2, theta1 within 0.5 %, a
    tenth of the judged limits; theta2 within 0.5 % of theta1's magnitude; the rebuilt ID and gm
    within 0.01 %. Where theta2 = 0 regression 1 recovers Vth and beta too."""
    r = J.y_chain(*analytic_curve(vth, beta, t1, t2))
    assert not r["why"], r["why"]
    assert abs(r["vth2"] - vth) < 2e-4
    assert abs(r["beta2"] / beta - 1) < 5e-3
    assert abs(r["theta1"] / t1 - 1) < 5e-3
    assert abs(r["theta2"] - t2) < 5e-3 * abs(t1)
    assert r["rebuild_id_pct"] < 0.01 and r["rebuild_gm_pct"] < 0.01
    assert abs(r["dvth2_wm_mv"]) < 0.2 and abs(r["dvth2_wp_mv"]) < 0.2
    if t2 == 0:
        assert abs(r["vth"] - vth) < 2e-4 and abs(r["beta"] / beta - 1) < 5e-3
    else:
        # with theta2 > 0 the straight line through Y reads a higher threshold than Vth2
        assert r["vth"] - vth > 0.02


def test_chain_undefined_where_the_window_is_short():
    """gm still rising at the sweep's end: regression 1's window from the gm peak holds one
    point, so every quantity is undefined, with that reason."""
    vg = [0.005 * k for k in range(361)]
    r = J.y_chain(vg, [1e-6 * v * v * v + 1e-12 for v in vg])
    assert r["vth"] is None and r["vth2"] is None and r["theta1"] is None
    assert J.DEV_WHY_POINTS in r["why"]["vth"] and J.DEV_WHY_POINTS in r["why"]["vth2"]


def test_chain_undefined_where_f_has_no_root(monkeypatch):
    """F kept positive everywhere (V' shifted up by 1 V in a patched copy of regression 3):
    Vth2, theta1, theta2 and beta2 undefined with the specification's reason; regression 1 still
    defined."""
    real = J._Window.reg3

    def shifted(self, v0, theta2):
        r = real(self, v0, theta2)
        return None if r is None else (r[0] + 1.0, r[1])

    monkeypatch.setattr(J._Window, "reg3", shifted)
    r = J.y_chain(*analytic_curve(0.7, 8e-4, 0.45, 0.13))
    assert r["vth"] is not None
    for q in ("vth2", "beta2", "theta1", "theta2"):
        assert r[q] is None and J.DEV_WHY_NOROOT in r["why"][q]


@pytest.mark.parametrize("values,want", [([1.0, 3.0, 2.0, 3.0], 1), ([3.0, 1.0, 2.0], 0),
                                         ([1.0, 2.0, 3.0], 2), ([2.0, 2.0], 0)])
def test_gm_peak_takes_the_greatest_and_the_first_of_equals(values, want):
    assert J.first_index(values) == want


@pytest.mark.parametrize("roots,want", [([0.70, 0.78], 0.78), ([0.78, 0.70], 0.78),
                                        ([0.72, 0.90], 0.72), ([0.90, 0.72], 0.72),
                                        ([0.80, 0.70], 0.70)])
def test_vth2_takes_the_root_nearest_vth(roots, want):
    """Nearest to Vth = 0.75 V, whichever order the roots come in; the lower of two equally
    near ones."""
    assert J.nearest_root(roots, 0.75) == pytest.approx(want)


def test_three_point_derivative_exact_on_a_parabola():
    x = [0.0, 0.005, 0.01, 0.0151, 0.02]
    d = J.deriv3(x, [3 * v * v - v + 2 for v in x])
    assert d == pytest.approx([6 * v - 1 for v in x], abs=1e-9)


# ----------------------------------------------------------------------------- the table path


def _case():
    spec = importlib.util.spec_from_file_location("yfunc_checkcase", CASE_PY)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def case():
    """The made-up table (tests/cases/yfunc_checkcase.tsv) and the check's own chain on the
    analytic curves it was made from."""
    mod = _case()
    return mod, mod.own_results()


def _judge(path, case, required=None):
    mod, own = case
    rows = J.read_yfunc(path)
    if required is None:
        required = [(d, t) for d in mod.CASES for t in J.DEV_TEMPS]
    return J.dev_judge_table(rows, own, required, lambda *a: False)


def _copy(tmp_path, name, why, edit):
    """A copy of the made-up table with one edit; its first line says it is a planted bug."""
    lines = CASE_TSV.read_text().splitlines()
    body = [x for x in lines if not x.startswith("#")]
    p = tmp_path / name
    p.write_text("\n".join([f"# deliberate test bug: {why}"] + edit(body)) + "\n")
    return p


def test_case_table_is_the_chains_own(case):
    """The committed made-up table is what tests/cases/yfunc_checkcase.py writes now."""
    mod, own = case
    assert CASE_TSV.read_text() == mod.table_text(own)


def test_good_rows_pass(case):
    judged, failures = _judge(CASE_TSV, case)
    assert not failures
    assert len(judged) == 8 and all(all(r[7] for r in res) for _, _, res in judged)


PLANT_ROWS = [(("nfet_01v8", 0.65, 0.15, 1, None, None, None), -40),
              (("pfet_01v8_hvt", 1.0, 0.18, 2, 0.265, 0.265, 0.28), 150)]


@pytest.mark.parametrize("target", PLANT_ROWS, ids=["nfet-40C", "pfet150C"])
@pytest.mark.parametrize("q,col,kind,lim", J.DEV_JUDGED, ids=[x[1] for x in J.DEV_JUDGED])
@pytest.mark.parametrize("side", [1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_one_planted_row(tmp_path, case, target, q, col, kind, lim, side, past):
    """One row's figure moved just past its limit (2.1 mV, 5.1 %) fails, alone among good rows;
    moved just inside (1.9 mV, 4.9 %) it passes. theta1 < 0 in the pfet row: the limit is
    relative to its magnitude."""
    mod, own = case
    dev, t = target
    o = own[dev][t][q]
    step = (0.0021 if past else 0.0019) if kind == "abs" else (0.051 if past else 0.049) * abs(o)
    value = o + side * step
    ci = J.YFUNC_COLUMNS.index(col)
    label = J.dev_label(dev)

    def edit(body):
        out = []
        for line in body:
            f = line.split("\t")
            if f[J.YFUNC_COLUMNS.index("device")] == label and float(f[7]) == t:
                f[ci] = repr(value)
            out.append("\t".join(f))
        return out

    p = _copy(tmp_path, "planted.tsv", f"{col} of {label} at {t} C moved by {side * step:+.6g}", edit)
    judged, failures = _judge(p, case)
    if past:
        assert len(failures) == 1, failures
        assert col in failures[0] and label in failures[0] and f"at {t:g} C" in failures[0]
    else:
        assert not failures, failures


def test_removed_row_fails(tmp_path, case):
    label = "pfet_01v8_hvt 1/0.18 m=2 sa=0.265 sb=0.265 sd=0.28"
    di = J.YFUNC_COLUMNS.index("device")
    p = _copy(tmp_path, "removed.tsv", f"the row of {label} at 25 C removed",
              lambda body: [x for x in body if not (x.split("\t")[di] == label and x.split("\t")[7] == "25")])
    judged, failures = _judge(p, case)
    assert failures == [f"no row for {label} at 25 C"]
    assert len(judged) == 7


def test_removed_device_fails(tmp_path, case):
    di = J.YFUNC_COLUMNS.index("device")
    p = _copy(tmp_path, "removed.tsv", "every nfet row removed",
              lambda body: [x for x in body if x.split("\t")[di] != "nfet_01v8 0.65/0.15"])
    _, failures = _judge(p, case)
    assert failures == [f"no row for nfet_01v8 0.65/0.15 at {t} C" for t in J.DEV_TEMPS]


def test_row_the_check_cannot_judge_fails(tmp_path, case):
    """A row at a temperature the check does not sweep, and a device the check has no curve for."""
    def other_temp(body):
        f = body[1].split("\t")
        f[7] = "100"
        return body + ["\t".join(f)]

    p = _copy(tmp_path, "t100.tsv", "a row at 100 C added", other_temp)
    _, failures = _judge(p, case)
    assert len(failures) == 1 and "at 100 C: the check has no curve there" in failures[0]

    def other_dev(body):
        f = body[1].split("\t")
        f[1], f[J.YFUNC_COLUMNS.index("device")] = "0.42", "nfet_01v8 0.42/0.15"
        return body + ["\t".join(f)]

    p = _copy(tmp_path, "dev.tsv", "a row of a device the check has no curve for", other_dev)
    _, failures = _judge(p, case)
    assert len(failures) == 1 and "nfet_01v8 0.42/0.15 at -40 C" in failures[0]


def _setf(line, col, value):
    f = line.split("\t")
    f[J.YFUNC_COLUMNS.index(col)] = value
    return "\t".join(f)


def _one(k, fn):
    """An edit of body line k (0 is the header; 1-4 the nfet rows, 5-8 the pfet rows)."""
    return lambda b: b[:k] + [fn(b[k])] + b[k + 1:]


GARBLES = {
    "a number garbled": (_one(1, lambda x: _setf(x, "w_um", "0.6S")),
        "w_um '0.6S' is not a number"),
    "a figure garbled": (_one(1, lambda x: _setf(x, "vth_v", "0,86")),
        "vth_v '0,86' is not a number"),
    "undefined misspelt": (_one(2, lambda x: _setf(x, "vth2_v", "undef")),
        "vth2_v 'undef' is not a number"),
    "a figure left empty": (_one(3, lambda x: _setf(x, "li_max_v", "")),
        "li_max_v '' is not a number"),
    "a field dropped": (_one(1, lambda x: "\t".join(x.split("\t")[:-1])),
        '31 fields, not 32'),
    "a field added": (_one(1, lambda x: x + "\t1"),
        '33 fields, not 32'),
    "tabs turned to spaces": (_one(1, lambda x: x.replace("\t", " ")),
        '1 fields, not 32'),
    "a duplicated row": (lambda b: b + [b[1]],
        'a second row for nfet_01v8 0.65/0.15 at -40 C'),
    "label of another size": (_one(1, lambda x: _setf(x, "device", "nfet_01v8 0.42/0.15")),
        'device label'),
    "label without its m": (_one(5, lambda x: _setf(x, "device", "pfet_01v8_hvt 1/0.18 sa=0.265 sb=0.265 sd=0.28")),
        'device label'),
    "label without its sa": (_one(5, lambda x: _setf(x, "device", "pfet_01v8_hvt 1/0.18 m=2 sb=0.265 sd=0.28")),
        'device label'),
    "label with a word more": (_one(1, lambda x: _setf(x, "device", "nfet_01v8 0.65/0.15 hot")),
        'device label'),
    "polarity of the other kind": (_one(1, lambda x: _setf(x, "polarity", "p")),
        "with polarity 'p'"),
    "m not an integer": (_one(1, lambda x: _setf(x, "m", "1.5")),
        "m '1.5' is not a positive integer"),
    "sa not a number": (_one(5, lambda x: _setf(x, "sa", "x")),
        "sa 'x' is not a number"),
    "run empty": (_one(1, lambda x: _setf(x, "run", "")),
        "run ''"),
    "a line of text": (lambda b: b + ["nothing here"],
        '1 fields, not 32'),
    "header only": (lambda b: b[:1],
        'no rows'),
    "header renamed": (lambda b: [b[0].replace("vth2_v", "vth2")] + b[1:],
        'header is not'),
    "columns swapped": (lambda b: [b[0].replace("vth_v\tbeta_a_per_v2", "beta_a_per_v2\tvth_v")] + b[1:],
        'header is not'),
}


@pytest.mark.parametrize("why", list(GARBLES))
def test_garbled_table_fails(tmp_path, why):
    edit, says = GARBLES[why]
    p = _copy(tmp_path, "garbled.tsv", why, edit)
    with pytest.raises(CheckError, match=re.escape(says)):
        J.read_yfunc(p)


@pytest.mark.parametrize("col", ["theta2_per_v2", "vth2_v", "run", "sd"])
def test_missing_column_fails(tmp_path, col):
    ci = J.YFUNC_COLUMNS.index(col)

    def drop(body):
        return ["\t".join(f for n, f in enumerate(x.split("\t")) if n != ci) for x in body]

    p = _copy(tmp_path, "nocol.tsv", f"column {col} removed", drop)
    with pytest.raises(CheckError, match="header"):
        J.read_yfunc(p)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        J.read_yfunc(tmp_path / "yfunc.tsv")


# ----------------------------------------------------------------------------- undefined figures


def _undef(case, savt_none, own_none, found):
    mod, own = case
    dev, t = PLANT_ROWS[1]
    row = dict(J.read_yfunc(CASE_TSV)[dev + (float(t),)])
    mine = dict(own[dev][t])
    mine["why"] = dict(mine["why"])
    why = f"{J.DEV_WHY_NOROOT} in 0.364 to 0.814 V on the window from 0.905 V"
    for q, col in (("vth2", "vth2_v"), ("beta2", "beta2_a_per_v2"), ("theta1", "theta1_per_v"),
                   ("theta2", "theta2_per_v2")):
        if savt_none:
            row[col] = None
        if own_none:
            mine[q] = None
            mine["why"][q] = why
    asked = []

    def given(label, temp, phrase):
        asked.append((label, temp, phrase))
        return found

    res = J.dev_judge(row, mine, given, J.dev_label(dev), t)
    return {r[0]: r[7] for r in res}, asked


@pytest.mark.parametrize("savt_none,own_none,found,passes", [
    (True, True, True, True),      # both undefined, savt's report gives the check's reason
    (True, True, False, False),    # both undefined, savt's report does not give it
    (True, False, True, False),    # savt undefined, the check finds numbers
    (False, True, True, False),    # savt numbers, the check finds them undefined
])
def test_undefined_must_match(case, savt_none, own_none, found, passes):
    verdict, asked = _undef(case, savt_none, own_none, found)
    for q in ("vth2", "beta2", "theta1", "theta2"):
        assert verdict[q] is passes
    assert verdict["vth"] and verdict["beta"]
    if savt_none and own_none:
        assert set(asked) == {("pfet_01v8_hvt 1/0.18 m=2 sa=0.265 sb=0.265 sd=0.28", 150,
                               J.DEV_WHY_NOROOT)}


def test_reason_in_savts_report(tmp_path):
    """The reason is found in the paragraph of savt's report that names the device, on a line
    with the temperature; not in another device's paragraph nor at another temperature."""
    p = tmp_path / "device-report.txt"
    p.write_text("head\n\npfet_01v8_hvt 1/0.18 m=2 sa=0.265 sb=0.265 sd=0.28 (pfet)\n"
                 "  150*  Vth2 undefined: no self-consistent threshold in 0.36 to 0.81 V\n\n"
                 "pfet_01v8_hvt 1/0.18 sa=0.265 sb=0.265 sd=0.28 (pfet)\n"
                 "  25  Vth2 undefined: no self-consistent threshold in 0.5 to 0.9 V\n")
    given = J.savt_reason_finder(p)
    dev_m2 = "pfet_01v8_hvt 1/0.18 m=2 sa=0.265 sb=0.265 sd=0.28"
    dev_m1 = "pfet_01v8_hvt 1/0.18 sa=0.265 sb=0.265 sd=0.28"
    assert given(dev_m2, 150, J.DEV_WHY_NOROOT)
    assert not given(dev_m2, 25, J.DEV_WHY_NOROOT)
    assert given(dev_m1, 25, J.DEV_WHY_NOROOT)
    assert not given(dev_m1, 150, J.DEV_WHY_NOROOT)
    assert not given("pfet_01v8_hvt 1/0.18", 25, J.DEV_WHY_NOROOT)
    assert not given(dev_m2, 150, J.DEV_WHY_SETTLE)
    assert not J.savt_reason_finder(tmp_path / "none.txt")(dev_m2, 150, J.DEV_WHY_NOROOT)


# ----------------------------------------------------------------------------- the sweep


def _sweep_files(folder, polarity="n", temps=J.DEV_TEMPS, edit=None):
    s = 1.0 if polarity == "n" else -1.0
    for t in J.DEV_TEMPS:
        lines = [" v-sweep v(g) i(vd) v(ts)"]
        for k in range(361):
            v = s * k * 0.005
            lines.append(f" {v:.8e} {v:.8e} {-s * 1e-5 * k / 360:.8e} {t:.8e}")
        if edit:
            lines = edit(t, lines)
        (folder / J.DEV_FILES[t]).write_text("\n".join(lines) + "\n")
    return "\n".join(f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000" for t in temps)


@pytest.mark.parametrize("pol", ["n", "p"])
def test_sweep_read_back(tmp_path, pol):
    out = _sweep_files(tmp_path, pol)
    c = J.dev_read_sweep(tmp_path, out, pol)
    assert sorted(c) == sorted(J.DEV_TEMPS)
    vg, i = c[150]
    assert len(vg) == 361 and vg[-1] == pytest.approx(1.8) and i[-1] == pytest.approx(1e-5)


def _rows(temp, fn):
    """An edit of the data rows of the file at temp: fn(row number, [floats]) -> [floats]."""
    def edit(t, ls):
        if t != temp:
            return ls
        out = [ls[0]]
        for n, x in enumerate(ls[1:]):
            out.append(" " + " ".join(f"{v:.8e}" for v in fn(n, [float(y) for y in x.split()])))
        return out
    return edit


SWEEP_FAULTS = {
    "an analysis at 27 C (option temp dropped)": dict(temps=(-40, 25, 27, 150)),
    "an analysis missing": dict(temps=(-40, 25, 125)),
    "the sensor off at one row": dict(edit=_rows(125, lambda n, r: r[:3] + [27.0] if n == 100 else r)),
    "the gate with an nfet's sign on a pfet": dict(polarity="n", read="p"),
    "the current the wrong way": dict(edit=_rows(-40, lambda n, r: [r[0], r[1], -r[2], r[3]])),
    "a short sweep": dict(edit=lambda t, ls: ls[:-1] if t == 25 else ls),
    "a step of 10 mV": dict(edit=_rows(25, lambda n, r: [2 * r[0], 2 * r[1], r[2], r[3]])),
    "a garbled line": dict(edit=lambda t, ls: ls[:50] + [ls[50].replace("e", "x", 1)] + ls[51:] if t == 150 else ls),
    "no header": dict(edit=lambda t, ls: ls[1:] if t == 150 else ls),
}


@pytest.mark.parametrize("why", list(SWEEP_FAULTS))
def test_sweep_fault_fails(tmp_path, why):
    f = dict(SWEEP_FAULTS[why])
    read = f.pop("read", f.get("polarity", "n"))
    out = _sweep_files(tmp_path, **f)
    with pytest.raises(CheckError):
        J.dev_read_sweep(tmp_path, out, read)


def test_sweep_file_missing(tmp_path):
    out = _sweep_files(tmp_path)
    (tmp_path / J.DEV_FILES[125]).unlink()
    with pytest.raises(CheckError, match="missing"):
        J.dev_read_sweep(tmp_path, out, "n")


def test_deck_places_the_device():
    """hdll: sa/sb/sd on the instance line; hd: none; pfet signs; option temp before each of
    the four sweeps, each written with the sensor."""
    hdll = J.dev_deck(("pfet_01v8_hvt", 1.0, 0.18, 2, 0.265, 0.265, 0.28))
    hd = J.dev_deck(("nfet_01v8", 0.65, 0.15, 1, None, None, None))
    assert "xm d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.18 m=2 sa=0.265 sb=0.265 sd=0.28\n" in hdll
    assert "xm d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1\n" in hd
    assert "vd d 0 -0.013" in hdll and "dc vg 0 -1.8 -0.005" in hdll
    assert "vd d 0 0.013" in hd and "dc vg 0 1.8 0.005" in hd
    for t in J.DEV_TEMPS:
        block = f"option temp={t}\ndc vg 0 1.8 0.005\nwrdata {J.DEV_FILES[t]} v(g) i(vd) v(ts)\n"
        assert block in hd
    assert "reset" not in hd


# ----------------------------------------------------------------------------- the devices required


def test_kit_devices_as_placed():
    """The check's own reading of the kit netlists: nand3_1's devices in hd (no sa/sb/sd) and
    in hdll (with the CDL's sa/sb/sd); hdll multipliers kept."""
    kit = J.kit_cell_devices()
    for dev in (("nfet_01v8", 0.65, 0.15, 1, None, None, None),
                ("pfet_01v8_hvt", 1.0, 0.15, 1, None, None, None)):
        assert "sky130_fd_sc_hd__nand3_1" in kit[dev]
    for dev in (("nfet_01v8", 0.65, 0.15, 1, 0.265, 0.265, 0.28),
                ("pfet_01v8_hvt", 1.0, 0.18, 1, 0.265, 0.265, 0.28)):
        assert "sky130_fd_sc_hdll__nand3_1" in kit[dev]
    assert ("pfet_01v8_hvt", 1.0, 0.18, 8, 0.265, 0.265, 0.28) in kit


def _netlists(tmp_path, hdll_extra=""):
    hd = tmp_path / "hd.spice"
    hd.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                  "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                  "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u\n+ l=150000u\n.ends\n")
    hdll = tmp_path / "hdll.cdl"
    hdll.write_text(".SUBCKT sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y\n*.PININFO A:I Y:O\n"
                    "MMN0 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265\n"
                    f"+ sd=0.28 topography=normal area=0.063 perim=1.14{hdll_extra}\n.ENDS sky130_fd_sc_hdll__inv_1\n")
    twins = tmp_path / "twins.txt"
    twins.write_text("# list\nsky130_fd_sc_hd__inv_1 sky130_fd_sc_hdll__inv_1\n")
    return twins, {"hd": hd, "hdll": hdll}


def test_kit_reader_on_a_small_netlist(tmp_path):
    twins, files = _netlists(tmp_path)
    assert J.kit_cell_devices(twins, files) == {
        ("nfet_01v8", 0.65, 0.15, 1, None, None, None): ["sky130_fd_sc_hd__inv_1"],
        ("pfet_01v8_hvt", 1.0, 0.15, 1, None, None, None): ["sky130_fd_sc_hd__inv_1"],
        ("nfet_01v8", 0.65, 0.15, 2, 0.265, 0.265, 0.28): ["sky130_fd_sc_hdll__inv_1"]}


@pytest.mark.parametrize("extra", [" nf=2", " mult=2", " w=1", " sa"])
def test_kit_reader_refuses_what_it_cannot_place(tmp_path, extra):
    twins, files = _netlists(tmp_path, extra)
    with pytest.raises(CheckError):
        J.kit_cell_devices(twins, files)


def test_kit_reader_missing_cell_or_file(tmp_path):
    twins, files = _netlists(tmp_path)
    twins.write_text("sky130_fd_sc_hd__inv_1 sky130_fd_sc_hdll__inv_2\n")
    with pytest.raises(CheckError, match="no complete subcircuit"):
        J.kit_cell_devices(twins, files)
    twins, files = _netlists(tmp_path)
    files["hd"].unlink()
    with pytest.raises(CheckError, match="missing"):
        J.kit_cell_devices(twins, files)
    with pytest.raises(CheckError, match="missing"):
        J.kit_cell_devices(tmp_path / "none.txt", files)
