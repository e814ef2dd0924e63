"""The checks' Liberty readers (shared/liberty.py: parse_liberty for G1, G2, G3 and F-c;
parse_liberty_for_tools for G4 and G5) refuse an attribute given twice in one group, naming the
file and the line, and so do the table readers for a table part (index_1, index_2, values) or a
unit given twice. A copy with each such planted change must fail; the unchanged base must read.
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import judge_g4 as JT  # noqa: E402
from madeup import write_madeup_lib  # noqa: E402
from shared.kit import CELL, PINS  # noqa: E402
from shared.liberty import LibertyError, parse_liberty, parse_liberty_for_tools  # noqa: E402
from shared.liberty_tables import KINDS, nand3_tables, pin_caps  # noqa: E402
from shared.tools import CheckError  # noqa: E402
import planted  # noqa: E402
import test_fc_long_l as FC  # noqa: E402


def _bilinear(pin, kind, s, c):
    return 0.01 + (1 + PINS.index(pin)) * 0.1 * s + (1 + KINDS.index(kind)) * 2.0 * c + 0.3 * s * c


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return write_madeup_lib(tmp_path_factory.mktemp("lib") / "m.lib", _bilinear)


def after_first(text, anchor, line):
    """The text with `line` inserted after the first line that holds anchor."""
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if anchor in l)
    return "\n".join(lines[:k + 1] + [line] + lines[k + 1:]) + "\n", k + 2


# what: (anchor line, line inserted after it); each makes an attribute appear twice in its group
DUPLICATES = {
    "library time_unit": ('time_unit : "1ns";', '  time_unit : "1ps";'),
    "library nom_temperature": ("nom_temperature :", "  nom_temperature : 100.0;"),
    "pin capacitance": ("      capacitance :", "      capacitance : 0.0001;"),
    "pin direction": ('      direction : "input";', '      direction : "output";'),
    "timing related_pin": ('related_pin : "A";', '        related_pin : "B";'),
    "timing timing_sense": ('timing_sense : "negative_unate";', '        timing_sense : "positive_unate";'),
    "template variable_1": ("variable_1 :", '    variable_1 : "total_output_net_capacitance";'),
    "same value twice": ('delay_model : "table_lookup";', '  delay_model : "table_lookup";'),
}


def test_base_reads(base):
    assert nand3_tables(parse_liberty(base))
    assert JT.tables(parse_liberty_for_tools(base), base)[1] == []
    assert FC.read_table(base, CELL, "Y", "A", "cell_fall")[2]


@pytest.mark.parametrize("what", sorted(DUPLICATES))
def test_attribute_given_twice_is_refused(base, tmp_path, what):
    anchor, line = DUPLICATES[what]
    text, n = after_first(base.read_text(), anchor, line)
    bad = planted.write(tmp_path / "twice.lib", text, f"{what} given twice")
    n += 1                                    # the planted copy's first line
    with pytest.raises(CheckError, match=rf"twice\.lib:{n}: .*twice"):
        parse_liberty(bad)
    with pytest.raises(LibertyError, match=rf"twice\.lib:{n}: .*twice"):
        parse_liberty_for_tools(bad)
    with pytest.raises(FC.JudgeError, match="twice"):
        FC.read_table(bad, CELL, "Y", "A", "cell_fall")


@pytest.mark.parametrize("part,where", [("index_1", "template"), ("index_2", "template"),
                                        ("index_1", "table"), ("index_2", "table"), ("values", "table")])
def test_table_part_given_twice_is_refused(base, tmp_path, part, where):
    text = base.read_text()
    start = text.index("lu_table_template") if where == "template" else text.index('cell_rise ("')
    m = re.compile(rf"^(\s*{part} \([^;]*\);)\n", re.M).search(text, start)
    assert m
    changed = text[:m.end()] + m.group(1) + "\n" + text[m.end():]
    bad = planted.write(tmp_path / "twice.lib", changed, f"the first {where}'s {part} given twice")
    with pytest.raises(CheckError, match=f"{part} given twice"):
        parse_liberty(bad)
    with pytest.raises(LibertyError, match=f"{part} given twice"):
        parse_liberty_for_tools(bad)
    with pytest.raises(FC.JudgeError, match=f"{part} given twice"):
        FC.read_table(bad, CELL, "Y", "A", "cell_rise")


def test_repeatable_attribute_with_the_same_first_argument_is_refused(base, tmp_path):
    text, _ = after_first(base.read_text(), 'delay_model : "table_lookup";',
                          "  voltage_map (VPWR, 1.8);\n  voltage_map (VGND, 0.0);")
    ok = planted.write_control(tmp_path / "two_maps.lib", text, "control copy: two voltage maps added")
    parse_liberty(ok)
    parse_liberty_for_tools(ok)
    text, _ = after_first(text, "voltage_map (VGND, 0.0);", "  voltage_map (VPWR, 1.6);")
    bad = planted.write(tmp_path / "twice.lib", text, "voltage_map of VPWR given twice")
    with pytest.raises(CheckError, match="voltage_map given twice"):
        parse_liberty(bad)
    with pytest.raises(LibertyError, match="voltage_map given twice"):
        parse_liberty_for_tools(bad)


def test_unit_given_twice_is_refused(base, tmp_path):
    text, _ = after_first(base.read_text(), "capacitive_load_unit", '  capacitive_load_unit (1.0, "ff");')
    bad = planted.write(tmp_path / "twice.lib", text, "capacitive_load_unit given twice")
    with pytest.raises(CheckError, match="capacitive_load_unit given twice"):
        parse_liberty(bad)
    with pytest.raises(LibertyError, match="capacitive_load_unit given twice"):
        parse_liberty_for_tools(bad)


def test_the_same_attribute_in_two_groups_reads(base):
    """An attribute is refused only twice in one group: each pin has its own capacitance."""
    lib = parse_liberty(base)
    caps = pin_caps(lib)
    assert len(caps) == 3
