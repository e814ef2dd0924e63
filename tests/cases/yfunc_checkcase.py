"""Writes tests/cases/yfunc_checkcase.tsv: MADE-UP TEST INPUT for checks/test_indep_device.py.

A table in the column format of savt's work/yfunc.tsv (the data-flow contract of
`savt extract`), for two devices at the four sweep temperatures. No simulation made it: each
row's curve is the analytic drain current of the Y-function document ("Extraction des
paramètres électriques sur les transistors CMOS de technologies avancées", section 2.1,
equation 1) with the invented parameters of CASES below (checks/madeup.py, analytic_curve: VG 0 to
1.8 V in 5 mV steps, VD 13 mV, a smooth exponential join below threshold), and each row's
chain figures are what the checks' own chain (judge_device.y_chain) gives on that curve. The fit_*
columns hold the invented parameters themselves. The checks' tests run the same curves through
the same chain, so every row passes until a test plants a fault in a copy.

Run: /usr/bin/python3 tests/cases/yfunc_checkcase.py   (after a change to the chain)
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "checks"))
import judge_device as J  # noqa: E402
from madeup import analytic_curve  # noqa: E402

OUT = HERE / "yfunc_checkcase.tsv"
RUN = "checkcase-made-up"

# device (model, w, l, m, sa, sb, sd): {temp: (Vth, beta, theta1, theta2)}, invented numbers of
# the kind the kit's devices show: an nfet with theta1 > 0, a pfet with theta1 < 0 (both with
# theta2 > 0); beta of the m=2 device is that of both fingers
CASES = {
    ("nfet_01v8", 0.65, 0.15, 1, None, None, None): {
        -40: (0.83, 1.5e-3, 0.63, 0.13), 25: (0.78, 1.1e-3, 0.49, 0.14),
        125: (0.72, 8.2e-4, 0.44, 0.14), 150: (0.70, 7.8e-4, 0.45, 0.14)},
    ("pfet_01v8_hvt", 1.0, 0.18, 2, 0.265, 0.265, 0.28): {
        -40: (1.01, 7.4e-4, -0.11, 0.53), 25: (0.87, 5.6e-4, -0.28, 0.42),
        125: (0.66, 3.9e-4, -0.41, 0.30), 150: (0.60, 3.6e-4, -0.43, 0.28)},
}


def curve(dev, temp):
    return analytic_curve(*CASES[dev][temp])


def own_results():
    """{device: {temp: y_chain result}} on the analytic curves."""
    return {dev: {t: J.y_chain(*curve(dev, t)) for t in temps} for dev, temps in CASES.items()}


def fmt(v):
    return J.UNDEFINED if v is None else f"{v:.9g}"


def row_fields(dev, temp, r):
    """{column: text} of one table row from a chain result r."""
    model, w, l, m, sa, sb, sd = dev
    vth, beta, th1, th2 = CASES[dev][temp]
    f = dict(model=model, w_um=f"{w:g}", l_um=f"{l:g}", m=str(m), temp_c=f"{temp:g}",
             polarity=J.dev_polarity(model), device=J.dev_label(dev), run=RUN,
             vth_v=fmt(r["vth"]), beta_a_per_v2=fmt(r["beta"]), theta1_per_v=fmt(r["theta1"]),
             theta2_per_v2=fmt(r["theta2"]), vth2_v=fmt(r["vth2"]), beta2_a_per_v2=fmt(r["beta2"]),
             w1_from_v=fmt(r["w1"][0]), w23_from_v=fmt(r["w23"][0]), vg_end_v=fmt(r["w1"][1]),
             dvth_wm_mv=fmt(r["dvth_wm_mv"]), dvth_wp_mv=fmt(r["dvth_wp_mv"]),
             dvth2_wm_mv=fmt(r["dvth2_wm_mv"]), dvth2_wp_mv=fmt(r["dvth2_wp_mv"]),
             li_min_v=fmt(r["li_min"]), li_max_v=fmt(r["li_max"]),
             rebuild_id_pct=fmt(r["rebuild_id_pct"]), rebuild_gm_pct=fmt(r["rebuild_gm_pct"]),
             fit_vth_v=fmt(vth), fit_beta_a_per_v2=fmt(beta), fit_theta1_per_v=fmt(th1),
             fit_theta2_per_v2=fmt(th2))
    for k, v in zip(J.DEV_STRESS, (sa, sb, sd)):
        f[k] = "-" if v is None else f"{v:g}"
    return f


NOTE = "# made-up test input, written by tests/cases/yfunc_checkcase.py (no simulation)"


def table_text(own):
    lines = [NOTE, "\t".join(J.YFUNC_COLUMNS)]
    for dev, temps in CASES.items():
        for t in temps:
            f = row_fields(dev, t, own[dev][t])
            lines.append("\t".join(f[c] for c in J.YFUNC_COLUMNS))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    OUT.write_text(table_text(own_results()))
    print(f"wrote {OUT}")
