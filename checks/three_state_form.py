"""Copies of a written library in the three-state form of the specification, section 4.4, for
the checks' tests: the output of a cell with a `three_state` attribute carries capacitance,
rise_capacitance and fall_capacitance, and its three_state_disable groups hold cell_rise and
cell_fall only. A base already in that form comes back unchanged (unless other capacitances are
asked for), so the tests that use these copies run on a base written before that form and on
one written in it alike.

Text edits on savt's layout (one attribute per line, groups in braces), the checks' own; nothing
here is imported from savt. Each function returns the new text; write_formed writes a copy in
the form as a control copy (checks/planted.py), a planted fault is written with planted.write.
"""
from __future__ import annotations

import re
from pathlib import Path

import planted

# Made-up output pin capacitances (pF) for a base that writes none: capacitance, rise, fall.
# Near the kit's 0.002543 pF on einvp_2's Z, with rise and fall apart so that a lookup that
# takes the wrong one is seen.
MADE_UP_CAPS = (0.0025, 0.0026, 0.0024)
CAP_NAMES = ("capacitance", "rise_capacitance", "fall_capacitance")
TRANSITIONS = ("rise_transition", "fall_transition")


class FormError(Exception):
    pass


def group_end(text, start):
    """The offset just past the closing brace of the group whose opening brace is the first at
    or after start (braces inside strings and comments do not count)."""
    i = text.index("{", start)
    depth = 0
    while i < len(text):
        if text.startswith("/*", i):
            i = text.index("*/", i) + 2
            continue
        ch = text[i]
        if ch == '"':
            i = text.index('"', i + 1) + 1
            continue
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    raise FormError(f"group opened at offset {start} does not close")


def _line_start(text, i):
    return text.rfind("\n", 0, i) + 1


def _with_line(text, a, b):
    """(a, b) widened to whole lines: from the start of a's line to past b's line end."""
    e = text.find("\n", b)
    return _line_start(text, a), (len(text) if e < 0 else e + 1)


def _head(pin):
    """A pin group's text before its first timing group (the pin's own attributes)."""
    tim = re.search(r"^\s*timing\s*\(", pin, re.M)
    return pin[:tim.start()] if tim else pin


def three_state_pins(text):
    """[(start, end)] of every pin group that holds a three_state attribute of its own."""
    out = []
    for m in re.finditer(r"^\s*pin\s*\(\s*\"?\w+\"?\s*\)\s*\{", text, re.M):
        end = group_end(text, m.start())
        if re.search(r"^\s*three_state\s*:", _head(text[m.end():end]), re.M):
            out.append((m.start(), end))
    return out


def timing_groups(text, start, end, timing_type=None):
    """[(start, end)] of the timing groups in text[start:end] (of that timing_type if given)."""
    out = []
    for m in re.finditer(r"^\s*timing\s*\(\s*\)\s*\{", text[start:end], re.M):
        a = start + m.start()
        b = group_end(text, a)
        if timing_type is None or re.search(rf'timing_type\s*:\s*"?{timing_type}"?\s*;',
                                            text[a:b]):
            out.append((a, b))
    return out


def table_groups(text, start, end, kind):
    """[(start, end)] of the `kind (...) { ... }` groups in text[start:end], whole lines."""
    out = []
    for m in re.finditer(rf"^\s*{kind}\s*\([^)]*\)\s*\{{", text[start:end], re.M):
        a = start + m.start()
        out.append(_with_line(text, a, group_end(text, a) - 1))
    return out


def _set_caps(text, start, end, caps):
    """The pin group text[start:end] with capacitance, rise_capacitance and fall_capacitance
    set to caps (each line replaced where written, else added after the direction line)."""
    pin = text[start:end]
    tim = re.search(r"^\s*timing\s*\(", pin, re.M)
    head, tail = (pin[:tim.start()], pin[tim.start():]) if tim else (pin, "")
    d = re.search(r"^([ \t]*)direction\s*:[^;]*;[^\n]*\n", head, re.M)
    if d is None:
        raise FormError("the three-state pin has no direction line")
    indent = d.group(1)
    for name in CAP_NAMES:
        head = re.sub(rf"^[ \t]*{name}\s*:[^;]*;[^\n]*\n", "", head, flags=re.M)
    d = re.search(r"^([ \t]*)direction\s*:[^;]*;[^\n]*\n", head, re.M)
    lines = "".join(f"{indent}{n} : {v:.10f};\n" for n, v in zip(CAP_NAMES, caps))
    head = head[:d.end()] + lines + head[d.end():]
    return text[:start] + head + tail + text[end:]


def written_caps(text, start, end):
    """{name: value} of the capacitance lines the pin group text[start:end] writes itself."""
    head = _head(text[start:end])
    out = {}
    for name in CAP_NAMES:
        m = re.search(rf"^\s*{name}\s*:\s*([^;]*);", head, re.M)
        if m:
            out[name] = float(m.group(1))
    return out


def to_new_form(text, caps=None):
    """The text with every three-state output in the form of section 4.4: its capacitance
    lines set to caps (capacitance, rise, fall) if given, else kept where written and
    MADE_UP_CAPS where none is; the transition tables of its three_state_disable groups
    removed. A library with no three-state output is a FormError (nothing to put in form)."""
    pins = three_state_pins(text)
    if not pins:
        raise FormError("the library holds no output with a three_state attribute")
    for start, end in reversed(pins):
        for a, b in reversed(timing_groups(text, start, end, "three_state_disable")):
            cuts = sorted(x for k in TRANSITIONS for x in table_groups(text, a, b, k))
            for x, y in reversed(cuts):
                text = text[:x] + text[y:]
        end = group_end(text, start)
        if caps is not None or not written_caps(text, start, end):
            text = _set_caps(text, start, end, caps or MADE_UP_CAPS)
    return text


def add_disable_transition(text, kind="rise_transition", scalar=False):
    """The text with a `kind` table put into the first three-state output's first
    three_state_disable group, after the group's last table: a copy of that output's first
    `kind` table of another group, or (scalar) the kit's form, a scalar 0 (template "scalar").
    A disable group that writes a transition table (section 4.4: none)."""
    start, end = three_state_pins(text)[0]
    dis = timing_groups(text, start, end, "three_state_disable")
    if not dis:
        raise FormError("the three-state output has no three_state_disable group")
    src = [x for a, b in timing_groups(text, start, end) if (a, b) not in dis
           for x in table_groups(text, a, b, kind)]
    if not src:
        raise FormError(f"the three-state output has no {kind} table to copy")
    a, b = dis[0]
    tabs = sorted(x for k in ("cell_rise", "cell_fall") + TRANSITIONS
                  for x in table_groups(text, a, b, k))
    if not tabs:
        raise FormError("the three_state_disable group holds no table")
    at = tabs[-1][1]
    table = text[src[0][0]:src[0][1]]
    if scalar:
        indent = re.match(r"[ \t]*", table).group()
        table = (f'{indent}{kind} ("scalar") {{\n{indent}    values ("0.0000000000");\n'
                 f"{indent}}}\n")
    return text[:at] + table + text[at:]


def write_formed(src, dest, caps=None):
    """Writes dest, a copy of the library src in the form (to_new_form, caps as there) with a
    first comment line saying so (checks/planted.py, write_control); returns dest."""
    text = Path(src).read_text()
    formed = to_new_form(text, caps)
    what = (f"copy of {Path(src).name} in the three-state form of the specification, section 4.4"
            + (f", Z capacitance {caps}" if caps else "")
            + (", as written" if formed == text else ""))
    return planted.write_control(dest, formed, what)


def replace_table_value(text, t, i, j, new):
    """The text with table t's value at row i, column j replaced (savt's layout: one row of
    values per line, from the `values (` line on)."""
    lines = text.splitlines(keepends=True)
    k = t.line - 1
    while "values" not in lines[k]:
        k += 1
    row = lines[k + i]
    q = re.findall(r'"([^"]*)"', row)
    assert len(q) == 1, row
    nums = [x.strip() for x in q[0].split(",")]
    assert float(nums[j]) == t.values[i][j]
    nums[j] = f"{new:.10f}"
    lines[k + i] = row.replace(q[0], ", ".join(nums))
    return "".join(lines)
