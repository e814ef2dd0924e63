"""Committed files stay as committed: runs and checks write only under the ignored work/,
`make reports` alone refreshes the committed reports/ and lib/hd_hot150_plain.lib, and `.ci/run` fails when
`make test` leaves the work tree changed.

- scripts/clean_tree.sh (called by .ci/run after `make test`) on scratch git repositories:
  clean, ignored-only, changed, staged, removed, untracked, and no repository at all.
- .ci/run itself, in a scratch repository holding a copy of it and of clean_tree.sh, with a
  stand-in `make` first on PATH (written by the test for each case; the real one is never
  changed): a run that leaves the tree as committed passes, one that changes a committed file
  or leaves a new one fails and names it, and one whose `make test` fails fails.
- scripts/refresh_reports.sh (`make reports`) on scratch folders: copies every report and the
  sample; a committed report the run did not write, an empty report, or a missing sample
  stops it with the committed folder and sample unchanged.
- The repository: .gitignore hides work/ (libraries in work/lib/) and not the committed sample
  lib/hd_hot150_plain.lib, no check builds a path into the committed reports/ folder, and the Makefile's `reports` target runs `make test` before the copy.
- MISSES.md: every row has its four cells, a row not built says so in its reason, and G1 stands
  in the C- rows rather than as a row; the docs and scripts hold no work-order words ("this
  issue", "the brief") or machine folders (/tmp/, /work/).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CLEAN_TREE = REPO / "scripts" / "clean_tree.sh"
REFRESH = REPO / "scripts" / "refresh_reports.sh"
CI_RUN = REPO / ".ci" / "run"
GIT_ENV = {"GIT_AUTHOR_NAME": "savt checks", "GIT_AUTHOR_EMAIL": "checks@savt.example",
           "GIT_COMMITTER_NAME": "savt checks", "GIT_COMMITTER_EMAIL": "checks@savt.example",
           "GIT_CONFIG_NOSYSTEM": "1"}


def git_tool():
    path = shutil.which("git")
    if path is None:
        pytest.fail("'git' is not on PATH", pytrace=False)
    return path


def env(**extra):
    e = dict(os.environ)
    e.update(GIT_ENV)
    e["HOME"] = extra.pop("HOME", e.get("HOME", ""))
    e.update(extra)
    return e


def git(repo, *args):
    p = subprocess.run([git_tool(), "-C", str(repo), *args], capture_output=True, text=True,
                       env=env(), stdin=subprocess.DEVNULL)
    assert p.returncode == 0, f"git {' '.join(args)}: {p.stderr}"
    return p.stdout


def scratch_repo(root: Path, files: dict[str, str]) -> Path:
    """A git repository at root holding `files`, all committed."""
    root.mkdir(parents=True, exist_ok=True)
    git(root, "init", "-q")
    for name, text in files.items():
        f = root / name
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(text)
        if name.startswith(".ci/") or name.endswith(".sh"):
            f.chmod(0o755)
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", "scratch")
    return root


def clean_tree(where):
    return subprocess.run(["bash", str(CLEAN_TREE), str(where)], capture_output=True,
                          text=True, env=env(), stdin=subprocess.DEVNULL)


BASE = {".gitignore": "/work\n", "MISSES.md": "| what |\n", "reports/a.txt": "a 1\n"}


# ------------------------------------------------------------------ scripts/clean_tree.sh

def test_clean_tree_passes_on_a_clean_tree(tmp_path):
    repo = scratch_repo(tmp_path / "r", BASE)
    p = clean_tree(repo)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "as committed" in p.stdout


def test_clean_tree_passes_with_ignored_outputs_only(tmp_path):
    repo = scratch_repo(tmp_path / "r", BASE)
    (repo / "work" / "reports").mkdir(parents=True)
    (repo / "work" / "reports" / "a.txt").write_text("a 2\n")
    (repo / "work" / "lib").mkdir()
    (repo / "work" / "lib" / "hd_hot150_plain.lib").write_text("library\n")
    p = clean_tree(repo)
    assert p.returncode == 0, p.stdout + p.stderr


def change_committed(repo):
    (repo / "reports" / "a.txt").write_text("a 2\n")


def stage_change(repo):
    change_committed(repo)
    git(repo, "add", "reports/a.txt")


def remove_committed(repo):
    (repo / "reports" / "a.txt").unlink()


def leave_untracked(repo):
    (repo / "reports" / "b.txt").write_text("b\n")


def leave_untracked_deep(repo):
    (repo / "reports" / "new").mkdir()
    (repo / "reports" / "new" / "b.txt").write_text("b\n")


DIRTY = {"committed file changed": (change_committed, "reports/a.txt"),
         "change staged": (stage_change, "reports/a.txt"),
         "committed file removed": (remove_committed, "reports/a.txt"),
         "untracked file": (leave_untracked, "reports/b.txt"),
         "untracked file in a new folder": (leave_untracked_deep, "reports/new/b.txt")}


@pytest.mark.parametrize("case", list(DIRTY))
def test_clean_tree_fails_on_a_dirty_tree(tmp_path, case):
    repo = scratch_repo(tmp_path / "r", BASE)
    make_dirty, name = DIRTY[case]
    make_dirty(repo)
    p = clean_tree(repo)
    assert p.returncode != 0, f"{case}: passed\n{p.stdout}{p.stderr}"
    assert name in p.stderr, f"{case}: {name} not named:\n{p.stderr}"


def test_clean_tree_fails_outside_a_repository(tmp_path):
    (tmp_path / "plain").mkdir()
    p = clean_tree(tmp_path / "plain")
    assert p.returncode != 0, p.stdout + p.stderr
    assert "git status failed" in p.stderr


def test_clean_tree_fails_on_a_missing_folder(tmp_path):
    p = clean_tree(tmp_path / "nonexistent")
    assert p.returncode != 0, p.stdout + p.stderr


# ------------------------------------------------------------------ .ci/run

def ci_repo(tmp_path):
    files = dict(BASE)
    files[".ci/run"] = CI_RUN.read_text()
    files["scripts/clean_tree.sh"] = CLEAN_TREE.read_text()
    return scratch_repo(tmp_path / "r", files)


def run_ci(tmp_path, repo, make_body):
    """Runs the copy of .ci/run with a stand-in `make` (bash body; "$1" is the target)."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    make = bin_dir / "make"
    make.write_text("#!/usr/bin/env bash\n"
                    '[ "$*" = test ] || { echo "stand-in make: expected `make test`, got: $*" >&2; exit 97; }\n'
                    + make_body + "\n")
    make.chmod(0o755)
    e = env(PATH=f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}", HOME="")
    return subprocess.run(["bash", str(repo / ".ci" / "run")], cwd=tmp_path, capture_output=True,
                          text=True, env=e, stdin=subprocess.DEVNULL)


def test_ci_passes_when_make_test_leaves_the_tree_as_committed(tmp_path):
    repo = ci_repo(tmp_path)
    p = run_ci(tmp_path, repo, 'mkdir -p work/reports && echo "a 2" > work/reports/a.txt'
                               ' && mkdir -p work/lib && echo lib > work/lib/hd_hot150_plain.lib')
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert out.count("== MISSES.md") == 2 and out.count("| what |") == 2, out
    assert "as committed" in out


@pytest.mark.parametrize("body,name", [
    ('echo "a 2" > reports/a.txt', "reports/a.txt"),
    ('echo b > reports/b.txt', "reports/b.txt"),
    ('rm reports/a.txt', "reports/a.txt"),
    ('echo "| changed |" > MISSES.md', "MISSES.md"),
], ids=["committed report rewritten", "new file left", "committed file removed",
        "MISSES.md rewritten"])
def test_ci_fails_when_make_test_changes_the_tree(tmp_path, body, name):
    repo = ci_repo(tmp_path)
    p = run_ci(tmp_path, repo, body)
    out = p.stdout + p.stderr
    assert p.returncode != 0, out
    assert name in out and "left the work tree changed" in out, out
    assert out.count("== MISSES.md") == 2, out


def test_ci_fails_when_make_test_fails_on_a_clean_tree(tmp_path):
    repo = ci_repo(tmp_path)
    p = run_ci(tmp_path, repo, "exit 3")
    out = p.stdout + p.stderr
    assert p.returncode == 3, out
    assert "make test failed" in out and out.count("== MISSES.md") == 2, out


def test_ci_fails_when_make_test_fails_and_changes_the_tree(tmp_path):
    repo = ci_repo(tmp_path)
    p = run_ci(tmp_path, repo, 'echo "a 2" > reports/a.txt; exit 2')
    out = p.stdout + p.stderr
    assert p.returncode == 2, out
    assert "reports/a.txt" in out, out


def test_ci_fails_without_the_clean_tree_script(tmp_path):
    repo = ci_repo(tmp_path)
    git(repo, "rm", "-q", "scripts/clean_tree.sh")
    git(repo, "commit", "-q", "-m", "no script")
    p = run_ci(tmp_path, repo, "true")
    assert p.returncode != 0, p.stdout + p.stderr


# ------------------------------------------------------------------ scripts/refresh_reports.sh

def refresh(src, sample, dest, dest_sample):
    return subprocess.run(["bash", str(REFRESH), str(src), str(sample), str(dest), str(dest_sample)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def folders(tmp_path, run_reports, committed, sample="library (x) {\n}\n", old_sample="old\n"):
    """The run's reports and sample (work/reports, work/lib/hd_hot150_plain.lib) and the
    committed ones (reports/, lib/hd_hot150_plain.lib) in a scratch folder."""
    src, dest = tmp_path / "work" / "reports", tmp_path / "reports"
    src.mkdir(parents=True)
    dest.mkdir()
    for k, v in run_reports.items():
        (src / k).write_text(v)
    for k, v in committed.items():
        (dest / k).write_text(v)
    lib = tmp_path / "work" / "lib" / "hd_hot150_plain.lib"
    if sample is not None:
        lib.parent.mkdir()
        lib.write_text(sample)
    dest_sample = tmp_path / "lib" / "hd_hot150_plain.lib"
    dest_sample.parent.mkdir()
    dest_sample.write_text(old_sample)
    return src, lib, dest, dest_sample


def snapshot(folder, sample):
    out = {p.name: p.read_text() for p in sorted(folder.iterdir())}
    out["sample"] = sample.read_text()
    return out


def test_refresh_copies_reports_and_sample(tmp_path):
    src, lib, dest, dest_sample = folders(tmp_path, {"a.txt": "a new\n", "b.txt": "b new\n"},
                                          {"a.txt": "a old\n"})
    p = refresh(src, lib, dest, dest_sample)
    assert p.returncode == 0, p.stderr
    assert snapshot(dest, dest_sample) == {"a.txt": "a new\n", "b.txt": "b new\n",
                                           "sample": "library (x) {\n}\n"}


@pytest.mark.parametrize("case", ["committed report not written", "empty report", "no sample",
                                  "empty sample", "no reports at all"])
def test_refresh_fails_and_leaves_committed_unchanged(tmp_path, case):
    run = {"a.txt": "a new\n", "b.txt": "b new\n"}
    committed = {"a.txt": "a old\n", "b.txt": "b old\n"}
    sample = "library (x) {\n}\n"
    if case == "committed report not written":
        del run["b.txt"]
    elif case == "empty report":
        run["b.txt"] = ""
    elif case == "no sample":
        sample = None
    elif case == "empty sample":
        sample = ""
    elif case == "no reports at all":
        run = {}
    src, lib, dest, dest_sample = folders(tmp_path, run, committed, sample)
    before = snapshot(dest, dest_sample)
    p = refresh(src, lib, dest, dest_sample)
    assert p.returncode != 0, f"{case}: passed\n{p.stdout}"
    assert snapshot(dest, dest_sample) == before, case


def test_refresh_fails_without_the_run_folder(tmp_path):
    (tmp_path / "reports").mkdir()
    p = refresh(tmp_path / "work" / "reports", tmp_path / "x.lib", tmp_path / "reports", tmp_path / "y.lib")
    assert p.returncode != 0 and "no such folder" in p.stderr, p.stderr


# ------------------------------------------------------------------ the repository itself

def test_outputs_are_ignored():
    for path in ("work/reports/g1-kit-median.txt", "work/lib/hd_hot150_plain.lib",
                 "work/lib/hot150/plain/sky130_fd_sc_hd__nand3_1.lib"):
        p = subprocess.run([git_tool(), "-C", str(REPO), "check-ignore", "-q", "--no-index", path],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
        assert p.returncode == 0, f"{path}: not ignored by .gitignore ({p.stderr})"
    p = subprocess.run([git_tool(), "-C", str(REPO), "check-ignore", "-q", "--no-index",
                        "reports/g1-kit-median.txt"], capture_output=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 1, "reports/ is ignored: the committed copies would not be seen"
    p = subprocess.run([git_tool(), "-C", str(REPO), "check-ignore", "-q", "--no-index",
                        "lib/hd_hot150_plain.lib"], capture_output=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 1, "lib/hd_hot150_plain.lib is ignored: the committed sample would not be seen"


# A path into the committed reports/ folder built from the repository root, e.g.
# REPO / "reports" / ..., ROOT / "reports", REPO.joinpath("reports").
INTO_REPORTS = re.compile(r"""(?:REPO|ROOT)\s*(?:/|\.joinpath\()\s*["']reports["']""")


def test_into_reports_pattern_sees_both_spellings():
    assert INTO_REPORTS.search('(J.REPO / "reports" / "g3.txt")')
    assert INTO_REPORTS.search("ROOT.joinpath('reports')")
    assert not INTO_REPORTS.search('J.REPORTS / "g3.txt"')
    assert not INTO_REPORTS.search('REPO / "work" / "reports"')


def test_no_check_writes_into_the_committed_reports():
    # Every check's code, the shared package's too.
    files = sorted((REPO / "checks").rglob("*.py"))
    assert files, "no checks found"
    assert any(f.parent.name == "shared" for f in files), "the shared package of the checks is not read"
    hits = [f"{f.relative_to(REPO)}:{i}: {line.strip()}" for f in files if f.name != Path(__file__).name
            for i, line in enumerate(f.read_text().splitlines(), 1) if INTO_REPORTS.search(line)]
    assert not hits, "a check builds a path into the committed reports/:\n" + "\n".join(hits)


def test_make_reports_runs_the_full_job_before_the_copy():
    p = subprocess.run(["make", "-n", "-C", str(REPO), "reports"], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
    lines = [l.strip() for l in p.stdout.splitlines() if l.strip()]
    test_at = [i for i, l in enumerate(lines) if re.search(r"\bmake\b.*\btest\b", l)]
    copy_at = [i for i, l in enumerate(lines) if "refresh_reports.sh" in l]
    clear_at = [i for i, l in enumerate(lines) if l.startswith("rm -rf work/reports")]
    assert test_at and copy_at and clear_at, p.stdout
    assert clear_at[0] < test_at[0] < copy_at[0], p.stdout
    assert "work/reports work/lib/hd_hot150_plain.lib reports lib/hd_hot150_plain.lib" in lines[copy_at[0]], lines[copy_at[0]]


# ------------------------------------------------------------------ MISSES.md and the words

def misses_rows(path):
    """(what, measured, limit, reason) of each table row of a MISSES.md; a row without four
    non-empty cells is an error naming its line."""
    rows, problems = [], []
    lines = Path(path).read_text().splitlines()
    table = [(i, l) for i, l in enumerate(lines, 1) if l.startswith("|")]
    if len(table) < 3 or not re.match(r"^\|\s*what\s*\|", table[0][1]):
        raise ValueError(f"{path}: no table with the header | what | ... |")
    for i, l in table[2:]:
        cells = [c.strip() for c in l.strip().strip("|").split("|")]
        if len(cells) != 4 or not all(cells):
            problems.append(f"{path}:{i}: a row needs what, measured value, limit and reason: {l}")
        else:
            rows.append(tuple(cells))
    if problems:
        raise ValueError("\n".join(problems))
    return rows


def test_misses_rows_have_their_reasons():
    rows = misses_rows(REPO / "MISSES.md")
    assert rows
    gates_alone = [r[0] for r in rows if re.match(r"G1\b", r[0])]
    assert not gates_alone, f"G1 stands in the C- rows' limits, not as a row: {gates_alone}"
    for what, measured, limit, reason in rows:
        if measured == "not built":
            assert reason.startswith("not built yet"), f"{what}: reason does not say what is not built: {reason}"


@pytest.mark.parametrize("row", ["| D15 x | not built | spec 3.11 |  |", "| D15 x | not built | spec 3.11 |",
                                 "| D15 x | | spec 3.11 | not built yet |"],
                         ids=["empty reason", "no reason cell", "empty measured value"])
def test_misses_row_without_a_cell_fails(tmp_path, row):
    m = tmp_path / "MISSES.md"
    m.write_text("| what | measured value | limit | reason |\n|---|---|---|---|\n"
                 "| D3 y | not built | spec 2.2 | not built yet: z |\n" + row + "\n")
    with pytest.raises(ValueError, match=r"MISSES\.md:4:"):
        misses_rows(m)


def test_misses_without_its_table_fails(tmp_path):
    m = tmp_path / "MISSES.md"
    m.write_text("# MISSES\n")
    with pytest.raises(ValueError, match="no table"):
        misses_rows(m)
    with pytest.raises(FileNotFoundError):
        misses_rows(tmp_path / "none.md")


# Words the project's files do not use: work-order talk and machine folders.
BAD_WORDS = re.compile(r"\bthis issue\b|\bissue \d|\bin this issue\b|\bthe brief\b|\bfacts note\b|/tmp/|/work/",
                       re.I)
WORD_FILES = ["MISSES.md", "README.md", "Makefile", ".ci/run", "mk", "scripts", "tcl", "layout", "yosys"]


def word_problems(paths):
    out = []
    for p in paths:
        for i, line in enumerate(p.read_text().splitlines(), 1):
            if BAD_WORDS.search(line):
                out.append(f"{p.relative_to(REPO) if p.is_relative_to(REPO) else p}:{i}: {line.strip()}")
    return out


def test_words_in_the_docs_and_scripts():
    paths = []
    for name in WORD_FILES:
        p = REPO / name
        assert p.exists(), f"{p}: missing"
        paths += sorted(q for q in p.rglob("*") if q.is_file()) if p.is_dir() else [p]
    assert not word_problems(paths), "\n".join(word_problems(paths))


@pytest.mark.parametrize("text", ["not built in this issue", "issue 2 builds", "as the brief says",
                                  "(facts note)", "folder /tmp/pytest-of-x/y", "see /work/shared/x"])
def test_words_planted_are_seen(tmp_path, text):
    f = tmp_path / "doc.md"
    f.write_text("first line\n" + text + "\n")
    assert word_problems([f]) == [f"{f}:2: {text}"]
