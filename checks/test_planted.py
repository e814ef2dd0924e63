"""checks/planted.py: every planted copy's first line says that it is a deliberate test bug,
in its kind's comment syntax; a control copy never says so."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import planted  # noqa: E402


@pytest.mark.parametrize("name,start", [("x.lib", "/* DELIBERATE TEST BUG: "), ("x.v", "// DELIBERATE TEST BUG: "),
                                        ("x.tcl", "# DELIBERATE TEST BUG: "), ("x.sh", "# DELIBERATE TEST BUG: "),
                                        ("x.spice", "* DELIBERATE TEST BUG: "), ("x.sp", "* DELIBERATE TEST BUG: ")])
def test_first_line_says_deliberate_test_bug(tmp_path, name, start):
    f = planted.write(tmp_path / name, "body\n", "a change")
    lines = f.read_text().splitlines()
    assert lines[0].startswith(start) and "a change" in lines[0]
    assert lines[1:] == ["body"]
    assert planted.is_planted(f)
    c = planted.write_control(tmp_path / ("c" + name), "body\n", "control copy")
    assert not planted.is_planted(c)


def test_what_must_be_said_and_a_control_is_no_bug(tmp_path):
    with pytest.raises(ValueError):
        planted.write(tmp_path / "x.lib", "body\n", " ")
    with pytest.raises(ValueError):
        planted.write_control(tmp_path / "x.lib", "body\n", "a deliberate test bug")
    with pytest.raises(ValueError):
        planted.write(tmp_path / "x.unknownkind", "body\n", "a change")
    with pytest.raises(ValueError):
        planted.write(tmp_path / "x.lib", "body\n", "two\nlines")
    with pytest.raises(ValueError):
        planted.write(tmp_path / "x.lib", "body\n", "a comment end */ inside")


def test_a_planted_bash_script_still_runs_from_bash(tmp_path):
    """Its #! line is second: bash runs the file all the same when a bash script calls it."""
    script = tmp_path / "s.sh"
    script.write_text("#!/bin/bash\nset -euo pipefail\necho ran-$1\n")
    script.chmod(0o755)
    planted.write(script, script.read_text(), "a copy for this test")
    assert script.stat().st_mode & 0o111
    caller = tmp_path / "caller.sh"
    caller.write_text(f'#!/bin/bash\nset -euo pipefail\n"{script}" x\n')
    caller.chmod(0o755)
    p = subprocess.run([str(caller)], capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.strip() == "ran-x", p.stderr
