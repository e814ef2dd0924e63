"""Planted faults F-d, F-e, F-f (the specification, section 5.6), each a patch to a copy of
savt's code (checks/faults.py: the patched file's first line says it is a deliberate test bug;
savt has no switch for any of them), built and run at hot150 on the plain netlist for the one
cell it touches, with the main run's cache. Each must be caught by a value outside its tolerance
on the arc it touches, not by a simulator or parser error:

- F-d, rise and fall swapped on xor2_1's A -> X negative_unate arc (its cell_rise and cell_fall
  differ by more than half at every table point of the main run): gate G2's judge
  (checks/judge_g2.py: the checks' own ngspice runs at unseen points against OpenSTA's
  interpolation of the written tables) fails on that arc, at more than 5 % or 2 ps;
- F-e, a unit off by 1000 (nand3_1's A -> Y cell_fall written in ps under the ns unit): G2's
  judge fails on that arc's cell_fall;
- F-f, a wrong timing sense (clkbuf_8's A -> X written negative_unate): OpenSTA then gives the
  arc's input rise the cell_fall table's value; against the checks' own runs for that input
  edge (the output rises, the value cell_rise measures) the value is outside G2's tolerance at
  one point or more (this cell's cell_rise and cell_fall differ by up to a third).

Controls: the same judge on the main run's library of the same cell (work/lib/hot150/plain/
<cell>.lib, written by the unpatched code) passes on that arc with the same ngspice runs, so
the failure is the fault's. Writes work/reports/faults-def.txt. 150 C lies outside the models'
-40 to 125 C range: these runs extrapolate the models.
"""
import dataclasses
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import faults as F  # noqa: E402
import judge_g2 as G  # noqa: E402
from shared import stats  # noqa: E402
from shared.liberty import parse_liberty  # noqa: E402
from shared.tools import CheckError, REPORTS, run_folder  # noqa: E402
from conftest import REPO  # noqa: E402

CORNER, KIND = "hot150", "plain"
REPORT = REPORTS / "faults-def.txt"
RESULTS = {}


def main_lib(cell):
    return REPO / "work" / "lib" / CORNER / KIND / f"{cell}.lib"


def input_rises(sense, kind):
    """Whether the related pin rises on the edge that gives output table `kind` in `sense`."""
    out_rises = kind in ("cell_rise", "rise_transition")
    return out_rises if sense == "positive_unate" else not out_rises


def kind_for(sense, rises, kind):
    """The table kind (delay or transition, as `kind` is) the output edge of an input edge gives."""
    out_rises = rises if sense == "positive_unate" else not rises
    if kind.startswith("cell_"):
        return "cell_rise" if out_rises else "cell_fall"
    return "rise_transition" if out_rises else "fall_transition"


def judge_by_input_edge(lib, sta, sim, true_lib, cell, gidx):
    """G2 items of one group, each written value paired with the checks' run of the same INPUT
    edge: the written sense says which input edge a table belongs to (as OpenSTA takes it), the
    true sense (the main run's library, the function's) which table kind that edge measures."""
    written = next(g for g in lib.cells[cell].groups if g.index == gidx)
    true = next(g for g in true_lib.cells[cell].groups if g.index == gidx)
    items = []
    for kind in G.KINDS:
        rises = input_rises(written.sense, kind)
        ref_kind = kind_for(true.sense, rises, kind)
        for k in range(len(lib.cells[cell].points)):
            ref, st, _ = sim.reference(cell, gidx, ref_kind, k)
            it = G.g2_item(ref, sta[(cell, gidx, kind, k)])
            it.update(kind=kind, ref_kind=ref_kind, k=k, point=lib.cells[cell].points[k], state=st,
                      input="rise" if rises else "fall")
            items.append(it)
    return items


def written_senses(path, cell):
    """The timing_sense of each timing group of `cell`'s output in the written file, in order."""
    lib = parse_liberty(path)
    cg = next((c for c in lib.sub("cell") if c.name().strip('"') == cell), None)
    if cg is None:
        raise CheckError(f"{path}: no cell {cell}")
    out = []
    for pg in cg.sub("pin"):
        for tg in pg.sub("timing"):
            v = tg.attrs.get("timing_sense")
            if v is None:
                raise CheckError(f"{tg.where()}: timing group without timing_sense")
            out.append(v[0].strip().strip('"'))
    return out


def written_as(ref, path, cell):
    """The main library `ref` with `cell`'s groups' senses as the file at `path` writes them,
    read from that file."""
    senses = written_senses(path, cell)
    c = ref.cells[cell]
    if len(senses) != len(c.groups):
        raise CheckError(f"{path}: {cell} has {len(senses)} timing groups, the main library {len(c.groups)}")
    groups = [dataclasses.replace(g, sense=s) for g, s in zip(c.groups, senses)]
    return dataclasses.replace(ref, path=Path(path), cells={cell: dataclasses.replace(c, groups=groups)})


def group_index(lib, cell, group):
    related, ttype, sense = group
    for g in lib.cells[cell].groups:
        if (g.related, g.ttype, g.sense) == (related, ttype, sense):
            return g.index
    raise CheckError(f"{lib.path}: {cell} has no group {group}")


@pytest.fixture(scope="module")
def base_folder():
    return run_folder("faults")


def fault_run(fault, base):
    """The fault's library, the main run's library of the cell, and the items of the arc the fault
    touches judged against the checks' own runs: (faulty items, control items, folder)."""
    if fault.name in RESULTS:
        return RESULTS[fault.name]
    w = base / fault.name
    w.mkdir(parents=True, exist_ok=True)
    ref_path = main_lib(fault.cell)
    if not ref_path.is_file():
        pytest.fail(f"{ref_path}: the main run's library of {fault.cell} is missing (run `make hot`)",
                    pytrace=False)
    root = F.make_copy(fault, w)
    exe = F.build(root, w / "build.log")
    bad_path = F.run_hot(exe, fault, w / "lib", w / "hot.log", CORNER, KIND)
    ref = G.read_library(ref_path, CORNER, KIND)
    # The checks' own runs of the cell as the main run's library states it (cells, groups, axes).
    (w / "sim").mkdir(parents=True, exist_ok=True)
    sim = G.run_sims([G.make_plan(ref)], w / "sim")[0]
    gidx = group_index(ref, fault.cell, fault.group)
    if fault.name == "F-f":
        # The checks' reader refuses a group its function does not sensitise (a buffer's arc
        # written negative_unate): OpenSTA is run on the written file with the main library's
        # cell as written there, its groups' senses as the faulty file states them.
        bad = written_as(ref, bad_path, fault.cell)
        sta_bad = G.run_sta(bad, w / "sta-fault").values
        sta_ref = G.run_sta(ref, w / "sta-main").values
        items = judge_by_input_edge(bad, sta_bad, sim, ref, fault.cell, gidx)
        control = judge_by_input_edge(ref, sta_ref, sim, ref, fault.cell, gidx)
    else:
        bad = G.read_library(bad_path, CORNER, KIND)
        vb = G.judge(bad, G.run_sta(bad, w / "sta-fault").values, sim)
        vr = G.judge(ref, G.run_sta(ref, w / "sta-main").values, sim)
        for v, where in ((vb, bad_path), (vr, ref_path)):
            if v.problems:
                raise CheckError(f"{where}: G2 cannot judge it: {v.problems[:3]}")
        items = [it for it in vb.items if it["cell"] == fault.cell and it["gidx"] == gidx]
        control = [it for it in vr.items if it["cell"] == fault.cell and it["gidx"] == gidx]
    RESULTS[fault.name] = (items, control, w, bad_path, ref_path)
    return RESULTS[fault.name]


def rel(p):
    """A path as the report writes it: from the repository's root."""
    try:
        return str(Path(p).resolve().relative_to(REPO))
    except ValueError:
        return str(p)


def worst(items):
    return stats.worst(items, key=lambda it: it["ratio"])


@pytest.mark.parametrize("fault", F.FAULTS, ids=[f.name for f in F.FAULTS])
def test_fault_is_caught_by_value_on_its_arc(fault, base_folder):
    try:
        items, control, w, bad_path, ref_path = fault_run(fault, base_folder)
    except (CheckError, F.FaultError) as e:
        pytest.fail(f"{fault.name} cannot run: {e}", pytrace=False)
    assert items, f"{fault.name}: no value of the arc judged"
    caught = [it for it in items if it["ratio"] > 1.0]
    w_ = worst(items)
    print(f"\n{fault.name} ({fault.what}): {len(caught)} of {len(items)} values outside the tolerance; "
          f"worst {w_['kind']} at point {w_['k']}: {w_['sta'] * 1e12:.2f} ps against {w_['sim'] * 1e12:.2f} ps "
          f"({100 * w_['rel']:+.1f} %, limit {w_['limit'] * 1e12:.2f} ps)")
    assert caught, f"{fault.name} not caught: worst {w_}"
    if fault.name == "F-e":
        assert all(it["kind"] == "cell_fall" for it in caught), [it["kind"] for it in caught]
    if fault.name == "F-d":
        assert {it["kind"] for it in caught} >= {"cell_rise", "cell_fall"}, {it["kind"] for it in caught}


@pytest.mark.parametrize("fault", F.FAULTS, ids=[f.name for f in F.FAULTS])
def test_control_main_library_passes_on_the_same_arc(fault, base_folder):
    try:
        items, control, *_ = fault_run(fault, base_folder)
    except (CheckError, F.FaultError) as e:
        pytest.fail(f"{fault.name} cannot run: {e}", pytrace=False)
    assert control
    bad = [it for it in control if it["ratio"] > 1.0]
    assert not bad, f"{fault.name} control: the main run's library fails on the arc too: {worst(control)}"


def test_patch_snippets_are_found_once_and_the_copy_says_so(tmp_path):
    for f in F.FAULTS:
        text = (REPO / f.file).read_text()
        assert text.count(f.old) == 1, f"{f.name}: snippet occurs {text.count(f.old)} times in {f.file}"
        root = F.make_copy(f, tmp_path / f.name)
        first = (root / f.file).read_text().splitlines()[0]
        assert first.startswith("// DELIBERATE TEST BUG: ") and f.name in first, first
        assert "DELIBERATE TEST BUG" in f.new
    with pytest.raises(F.FaultError, match="occurs 0 times"):
        F.patched_source(F.F_D, "fn main() {}\n")
    with pytest.raises(F.FaultError, match="occurs 2 times"):
        F.patched_source(F.F_D, F.F_D.old + F.F_D.old)


def test_input_edge_pairing_in_both_senses():
    # A positive arc: output rise on input rise; negative: output rise on input fall.
    assert input_rises("positive_unate", "cell_rise") and not input_rises("positive_unate", "fall_transition")
    assert not input_rises("negative_unate", "cell_rise") and input_rises("negative_unate", "cell_fall")
    assert kind_for("positive_unate", True, "cell_fall") == "cell_rise"
    assert kind_for("negative_unate", True, "rise_transition") == "fall_transition"
    # A sense flipped pairs each written table with the other edge's measurement.
    for k in G.KINDS:
        assert kind_for("positive_unate", input_rises("negative_unate", k), k) != k
        assert kind_for("positive_unate", input_rises("positive_unate", k), k) == k


def test_report_written(base_folder):
    lines = ["Planted faults F-d, F-e, F-f (the specification, section 5.6): each a patch to a copy of",
             "savt's code (checks/faults.py), built and run at hot150 (plain netlist) for its cell with",
             "the main run's cache, judged by value against the checks' own ngspice runs (gate G2's",
             "judge; F-f by input edge). Tolerance: 5 % or 2 ps, whichever is larger (section 5.3).",
             "150 C lies outside the models' -40 to 125 C range: these runs extrapolate the models.", ""]
    for f in F.FAULTS:
        try:
            items, control, w, bad_path, ref_path = fault_run(f, base_folder)
        except (CheckError, F.FaultError) as e:
            pytest.fail(f"{f.name} cannot run: {e}", pytrace=False)
        caught = [it for it in items if it["ratio"] > 1.0]
        wb, wc = worst(items), worst(control)
        lines += [f.what,
                  f"  fault run {rel(w)}; library {rel(bad_path)}",
                  f"  caught: {len(caught)} of {len(items)} values of {f.group[0]} -> ({f.group[1]}, {f.group[2]}) "
                  f"outside the tolerance; worst {wb['kind']} at (slew, load) {wb['point']}: "
                  f"{wb['sta'] * 1e12:.2f} ps against the run's {wb['sim'] * 1e12:.2f} ps "
                  f"({100 * wb['rel']:+.1f} %, limit {wb['limit'] * 1e12:.2f} ps)",
                  f"  control {rel(ref_path)}: worst {wc['kind']} {100 * wc['rel']:+.2f} % "
                  f"(limit {wc['limit'] * 1e12:.2f} ps): {'passes' if wc['ratio'] <= 1.0 else 'FAILS'}", ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(lines) + "\n")
