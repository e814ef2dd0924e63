"""Planted changes: the copies of code or input that the checks' tests change on purpose, so
that a check must fail on them. Each such file's first line says that it is a deliberate test
bug and what was changed, in the comment syntax of its kind. An unchanged copy written with a
first line of the same syntax (write_control) is the control: it shows that the comment line
alone does not make a check fail.
"""
from __future__ import annotations

from pathlib import Path

MARK = "DELIBERATE TEST BUG"
# comment syntax by file name ending
COMMENT = {".sh": "# {}", ".txt": "# {}", ".tcl": "# {}", ".v": "// {}", ".lib": "/* {} */", ".spice": "* {}",
           ".sp": "* {}"}


def comment(path, text: str) -> str:
    """One comment line holding text, in the syntax of path's kind."""
    suffix = Path(path).suffix
    if suffix not in COMMENT:
        raise ValueError(f"{path}: no comment syntax known for {suffix!r} files")
    if "\n" in text or "*/" in text:
        raise ValueError(f"comment text {text!r} must be one line without '*/'")
    return COMMENT[suffix].format(text)


def first_line(path, what: str) -> str:
    return comment(path, f"{MARK}: {what}")


def write(path, text: str, what: str) -> Path:
    """Writes a planted copy: the line saying it is a deliberate test bug (what: the change),
    then text. A script's interpreter line (#!) follows it; bash runs such a file all the same
    when another bash script calls it."""
    if not what.strip():
        raise ValueError("a planted copy must say what was changed")
    path = Path(path)
    path.write_text(first_line(path, what) + "\n" + text)
    return path


def write_control(path, text: str, what: str) -> Path:
    """Writes an unchanged copy with a first comment line of the same syntax that says what it
    is (what: e.g. "control copy, unchanged but for this line")."""
    if MARK.lower() in what.lower():
        raise ValueError("a control copy is no test bug")
    path = Path(path)
    path.write_text(comment(path, what) + "\n" + text)
    return path


def is_planted(path) -> bool:
    """The file's first line is a planted copy's line."""
    p = Path(path)
    lines = p.read_text(errors="replace").splitlines()
    return bool(lines) and lines[0].startswith(comment(p, MARK + ": ").rstrip(" */"))
