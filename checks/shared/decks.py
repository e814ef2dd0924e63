"""Deck templates of checks/decks/*.sp filled with their {{fields}}: whole (fill) or by
section (`*** SECTION <name>` lines, fill_section).

Imports only the standard library and the shared tools.
"""

import functools
import re
from pathlib import Path

from .tools import DECKS, CheckError


def fill(template, values):
    """Fills {{key}} fields of checks/decks/<template>; every field must be given and used."""
    path = DECKS / template
    if not path.is_file():
        raise CheckError(f"deck template {path} is missing")
    text = path.read_text()
    fields = set(re.findall(r"\{\{(\w+)\}\}", text))
    missing = fields - set(values)
    unused = set(values) - fields
    if missing or unused:
        raise CheckError(f"{path}: fields not given {sorted(missing)}, values not used {sorted(unused)}")
    for k, v in values.items():
        text = text.replace("{{" + k + "}}", str(v))
    return text


@functools.lru_cache(maxsize=None)
def deck_sections(path):
    """The sections of a sectioned deck template (lines `*** SECTION <name>` start each one):
    {name: text}. A missing file, text before the first section or a section given twice fails."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"deck template {path} is missing")
    secs, cur = {}, None
    for line in path.read_text().splitlines(keepends=True):
        m = re.match(r"^\*\*\* SECTION (\w+)\s*$", line)
        if m:
            cur = m.group(1)
            if cur in secs:
                raise CheckError(f"{path}: section {cur} given twice")
            secs[cur] = ""
            continue
        if cur is None:
            raise CheckError(f"{path}: text before the first section")
        secs[cur] += line
    return secs


def fill_section(path, name, values):
    """A section of the sectioned deck template at path with its {{fields}} filled: every field
    given and every value used."""
    secs = deck_sections(path)
    if name not in secs:
        raise CheckError(f"{path}: no section {name}")
    text = secs[name]
    fields = set(re.findall(r"\{\{(\w+)\}\}", text))
    if fields != set(values):
        raise CheckError(f"{path} section {name}: fields not given {sorted(fields - set(values))}, "
                         f"values not used {sorted(set(values) - fields)}")
    for k, v in values.items():
        text = text.replace("{{" + k + "}}", str(v))
    return text
