"""Independent device figures (issue 2, items 3-4; the specification, sections 3 and 3.7).

savt's work/yfunc.tsv (Vth, beta, theta1, theta2 per device and temperature) against the
checks' own low-VDS sweep (checks/decks/dev_idvg.sp: VDS 13 mV, VG 0 to 1.8 V in 5 mV steps,
pfets with pfet signs, tt models, -40/25/125/150 C) and the checks' own fit (judge_sim.dev_fit:
a direct least-squares fit of ID = beta VD x / (1 + theta1 x + theta2 x^2), x = VG - Vth, on the
relative current error over VG >= Vth + 0.3 V, Vth by a search with the other three solved
linearly).

Tolerances (judge_sim.DEV_TOL) and why:
- Vth within 10 mV, beta within 5 %, theta1 and theta2 within 15 %. The two fits use the same
  equation and window rule on the same kind of sweep; what separates them is the solvers and
  where a window starts on the 5 mV grid. Moving the window start by one 5 mV step moves this
  fit's figures by less than a third of each bound (measured in every run by
  test_tolerances_leave_room_for_one_window_step; run devices-20261217-071038-28998: Vth
  1.00 mV, beta 0.47 %, theta1 1.53 %, theta2 0.62 %), while a factor 2 (100 %), a pfet sign or
  edge swap (Vth off by hundreds of mV, or negative), or a gm minimum taken for its maximum (a
  window far from strong inversion) lies far outside them.
- savt's four parameters put back into the equation reproduce the checks' own simulated current
  within 1 % at every point of the window: a consistent but wrong set fails here even where each
  parameter alone sits inside its bound.
"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_sim as J  # noqa: E402

YFUNC = J.REPO / "work" / "yfunc.tsv"


def _devices(rows):
    """Distinct (model, w, l, m, polarity) of the table, nand3_1's three devices first; each
    of those must be in the table."""
    devs = {}
    for (model, w, l, m, t), row in rows.items():
        d = (model, w, l, m, row["polarity"])
        if devs.setdefault(d[:4], d) != d:
            raise J.CheckError(f"{YFUNC}:{row['line']}: {model} {w:g}/{l:g} with two polarities")
    for d in J.SPINE_DEVICES:
        if d[:4] not in devs:
            raise J.CheckError(f"{YFUNC}: no rows for nand3_1's device {d[0]} {d[1]:g}/{d[2]:g}")
    rest = sorted(v for k, v in devs.items() if k not in [d[:4] for d in J.SPINE_DEVICES])
    return list(J.SPINE_DEVICES) + rest


def _sweep_and_fit(folder, devs):
    def one(dev):
        model, w, l, m, pol = dev
        sub = folder / f"{model}_{w:g}_{l:g}_m{m}"
        sub.mkdir()
        curves = J.dev_sweep(model, w, l, pol, sub, m=m)
        return dev, {t: (vg, i, J.dev_fit(vg, i)) for t, (vg, i) in curves.items()}

    with ThreadPoolExecutor(max_workers=2) as ex:  # at most 2 ngspice processes
        return dict(ex.map(one, devs))


@pytest.fixture(scope="module")
def own_curves():
    """The checks' own sweep and fit of nand3_1's three devices at the four temperatures."""
    try:
        folder = J.run_folder("devices")
        return folder, _sweep_and_fit(folder, J.SPINE_DEVICES)
    except J.CheckError as e:
        pytest.fail(f"the device check cannot run: {e}", pytrace=False)


def test_devices_against_savt(own_curves):
    """Every device and temperature of savt's table (nand3_1's three devices must be there)."""
    folder, curves = own_curves
    try:
        rows = J.read_yfunc(YFUNC)
        devs = _devices(rows)
        curves = dict(curves)
        curves.update(_sweep_and_fit(folder, [d for d in devs if d not in curves]))
    except J.CheckError as e:
        pytest.fail(str(e), pytrace=False)
    lines = [f"device check, own run {folder.relative_to(J.REPO)} against {YFUNC.relative_to(J.REPO)}"
             f" (savt run {', '.join(sorted(set(r['run'] for r in rows.values())))})"]
    bad = []
    for dev in devs:
        model, w, l, m, _ = dev
        label = f"{model} {w:g}/{l:g}" + (f" m={m}" if m != 1 else "")
        for t in J.DEV_TEMPS:
            key = (model, w, l, m, float(t))
            if key not in rows:
                bad.append(f"{YFUNC}: no row for {label} at {t} C")
                continue
            row = rows[key]
            vg, i, fit = curves[dev][t]
            res = J.dev_compare(row, fit, vg, i)
            parts = []
            for q, sv, o, d, lim, ok in res:
                if q == "vth":
                    parts.append(f"Vth {sv:.4f}/{o:.4f} V ({d * 1e3:+.2f} mV)")
                elif q == "current":
                    parts.append(f"current max {d * 100:.3f} %")
                else:
                    parts.append(f"{q} {d * 100:+.2f} %")
                if not ok:
                    bad.append(f"{label} {t} C ({YFUNC}:{row['line']}, savt run {row['run']}): "
                               f"{q} savt {sv} own {o} off by {d:.4g} (limit {lim})")
            lines.append(f"  {label:28s} {t:>4} C: " + ", ".join(parts))
    lines.append("150 C lies outside the models' -40 to 125 C range: the 150 C rows extrapolate the models.")
    (folder / "device-summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    assert not bad, "\n".join(bad)


# ----------------------------------------------------------------------------- the judge


def _row_from(fit, **change):
    row = {"vth_V": fit["vth"], "beta_A_per_V2": fit["beta"], "theta1_per_V": fit["theta1"],
           "theta2_per_V2": fit["theta2"]}
    row.update(change)
    return row


def _verdict(res, q):
    return next(r[5] for r in res if r[0] == q)


@pytest.fixture(scope="module")
def one_curve(own_curves):
    _, curves = own_curves
    return curves[J.SPINE_DEVICES[0]][150], curves[J.SPINE_DEVICES[1]][25]


@pytest.mark.parametrize("dv,passes", [(0.0101, False), (-0.0101, False), (0.0099, True), (-0.0099, True)])
def test_vth_just_past_each_side(one_curve, dv, passes):
    vg, i, fit = one_curve[0]
    res = J.dev_compare(_row_from(fit, vth_V=fit["vth"] + dv), fit, vg, i)
    assert _verdict(res, "vth") is passes
    assert all(_verdict(res, q) for q in ("beta", "theta1", "theta2"))


@pytest.mark.parametrize("q,col", [("beta", "beta_A_per_V2"), ("theta1", "theta1_per_V"), ("theta2", "theta2_per_V2")])
@pytest.mark.parametrize("f,passes", [(1.001, False), (-1.001, False), (0.999, True), (-0.999, True)])
def test_relative_bounds_just_past_each_side(one_curve, q, col, f, passes):
    for vg, i, fit in one_curve:  # an nfet at 150 C (theta1 > 0) and a pfet at 25 C (theta1 < 0)
        lim = J.DEV_TOL[q]
        v = fit[q] + f * lim * abs(fit[q])
        res = J.dev_compare(_row_from(fit, **{col: v}), fit, vg, i)
        assert _verdict(res, q) is passes, (q, f, fit[q], v)
        assert all(_verdict(res, o) for o in ("vth", "beta", "theta1", "theta2") if o != q)


def test_current_bound_just_past_each_side(one_curve):
    """Scaling savt's beta scales the model current: 1.01 x fails, 0.99 x is on the bound's
    inner side only when nothing else differs."""
    vg, i, fit = one_curve[0]
    base = J.dev_compare(_row_from(fit), fit, vg, i)
    err0 = next(r[3] for r in base if r[0] == "current")
    assert err0 < 0.001
    for f, passes in ((1.0 + J.DEV_TOL["current"] + err0 + 1e-4, False),
                      (1.0 - J.DEV_TOL["current"] - err0 - 1e-4, False),
                      (1.0 + J.DEV_TOL["current"] - err0 - 1e-4, True),
                      (1.0 - J.DEV_TOL["current"] + err0 + 1e-4, True)):
        res = J.dev_compare(_row_from(fit, beta_A_per_V2=fit["beta"] * f), fit, vg, i)
        assert _verdict(res, "current") is passes, f


@pytest.mark.parametrize("fault", ["beta x2", "theta1 x2", "vth sign", "vth of the other edge"])
def test_gross_faults_caught(one_curve, fault):
    vg, i, fit = one_curve[1]  # the pfet
    change = {"beta x2": dict(beta_A_per_V2=2 * fit["beta"]),
              "theta1 x2": dict(theta1_per_V=2 * fit["theta1"]),
              "vth sign": dict(vth_V=-fit["vth"]),
              "vth of the other edge": dict(vth_V=fit["vg_gm_peak"])}[fault]
    res = J.dev_compare(_row_from(fit, **change), fit, vg, i)
    assert not all(r[5] for r in res), fault


def test_own_fit_recovers_a_known_curve():
    """The checks' own fit on a curve made from the equation itself (5 mV steps)."""
    for vth, beta, t1, t2 in ((0.7, 8e-4, 0.45, 0.13), (0.62, 1.8e-4, -0.45, 0.29)):
        vg = [0.005 * k for k in range(361)]
        idd = []
        for v in vg:
            x = v - vth
            # below threshold: a smooth exponential tail (not used by the fit window)
            idd.append(J.model_current(v, vth, beta, t1, t2) if x > 0.05 else
                       J.model_current(vth + 0.05, vth, beta, t1, t2) * math.exp((x - 0.05) / 0.04))
        fit = J.dev_fit(vg, idd)
        assert abs(fit["vth"] - vth) < 1e-4
        assert abs(fit["beta"] / beta - 1) < 1e-4
        assert abs(fit["theta1"] - t1) < 1e-3 and abs(fit["theta2"] - t2) < 1e-3


def test_worst_current_error_both_orders(one_curve):
    """The current check takes the greatest error over the window, whichever end it sits at."""
    vg, i, fit = one_curve[0]
    lo = next(k for k, v in enumerate(vg) if v >= fit["window"][0] - 1e-9)
    for k in (lo, len(vg) - 1):
        i2 = list(i)
        i2[k] = i[k] * 1.02
        res = J.dev_compare(_row_from(fit), fit, vg, i2)
        assert not _verdict(res, "current"), k
        assert next(r[3] for r in res if r[0] == "current") == pytest.approx(1 - 1 / 1.02, rel=0.05)


# ----------------------------------------------------------------------------- removed or garbled input


def test_yfunc_multiplier_from_the_label(tmp_path):
    head = "\t".join(J.YFUNC_HEADER) + "\n"
    row = "nfet_01v8 0.42/0.15{}\tnfet_01v8\t0.42\t0.15\tn\t25\t0.78\t7.7e-4\t0.64\t0.16\trun-x\n"
    p = tmp_path / "y.tsv"
    p.write_text(head + row.format("") + row.format(" m=2"))
    assert sorted(k[3] for k in J.read_yfunc(p)) == [1, 2]
    p.write_text(head + row.format(" m=2 m=4"))
    with pytest.raises(J.CheckError, match="label"):
        J.read_yfunc(p)


def test_yfunc_table_missing_or_garbled(tmp_path):
    with pytest.raises(J.CheckError, match="missing"):
        J.read_yfunc(tmp_path / "yfunc.tsv")
    head = "\t".join(J.YFUNC_HEADER) + "\n"
    good = "nfet_01v8 0.65/0.15\tnfet_01v8\t0.65\t0.15\tn\t150\t0.704\t7.8e-4\t0.46\t0.13\trun-x\n"
    p = tmp_path / "y.tsv"
    p.write_text(head + good)
    assert len(J.read_yfunc(p)) == 1
    for n, text in enumerate([good, head.replace("vth_V", "vt"), head + good.replace("0.704", "0.7o4"),
                              head + good.replace("\t0.13", ""), head + good + good,
                              head + good.replace("\tn\t", "\tx\t")]):
        q = tmp_path / f"g{n}.tsv"
        q.write_text(text)
        with pytest.raises(J.CheckError):
            J.read_yfunc(q)


def test_sweep_output_missing_or_garbled(tmp_path):
    with pytest.raises(J.CheckError, match="missing"):
        J.read_wrdata(tmp_path / "idvg_25.txt", 3)
    p = tmp_path / "w.txt"
    rows = "\n".join(f" {0.005 * k:.8e} {0.005 * k:.8e} {-1e-6 * k:.8e}" for k in range(20))
    p.write_text(" v-sweep v(g) i(vd)\n" + rows + "\n")
    assert len(J.read_wrdata(p, 3)) == 20
    p.write_text(" v-sweep v(g) i(vd)\n" + rows.replace("e-06", "e-0x", 1) + "\n")
    with pytest.raises(J.CheckError, match=r"w\.txt:\d+"):
        J.read_wrdata(p, 3)
    p.write_text(rows + "\n")
    with pytest.raises(J.CheckError, match="header"):
        J.read_wrdata(p, 3)


def test_tolerances_leave_room_for_one_window_step(own_curves):
    """The reason for the bounds, measured in this run: moving the fit window's start by one
    5 mV step either way moves the checks' own Vth, beta, theta1 and theta2 by less than a third
    of their bounds, for nand3_1's three devices at every temperature."""
    folder, curves = own_curves
    worst = {"vth": 0.0, "beta": 0.0, "theta1": 0.0, "theta2": 0.0}
    for dev in J.SPINE_DEVICES:
        for t in J.DEV_TEMPS:
            vg, i, fit = curves[dev][t]
            for shift in (-0.005, 0.005):
                g = J.dev_fit(vg, i, shift=shift)
                worst["vth"] = max(worst["vth"], abs(g["vth"] - fit["vth"]))
                for q in ("beta", "theta1", "theta2"):
                    worst[q] = max(worst[q], abs(g[q] / fit[q] - 1))
    text = (f"one 5 mV window step, run {folder.relative_to(J.REPO)}: Vth {worst['vth'] * 1e3:.2f} mV, "
            + ", ".join(f"{q} {worst[q] * 100:.2f} %" for q in ("beta", "theta1", "theta2")))
    (folder / "device-window-step.txt").write_text(text + "\n")
    print(text)
    for q, v in worst.items():
        assert v < J.DEV_TOL[q] / 3, text
