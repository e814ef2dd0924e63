"""Decimal numbers as the checks read them: in tool output, Liberty values and tables.

Imports only the standard library and the shared tools.
"""

import re

from .tools import CheckError

NUM = re.compile(r"^[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


def numbers(s, where):
    out = []
    for part in s.split(","):
        part = part.strip()
        if not NUM.match(part):
            raise CheckError(f"{where}: {part!r} is not a number")
        out.append(float(part))
    return out


def number(s, where):
    s = s.strip().strip('"')
    if not NUM.match(s):
        raise CheckError(f"{where}: {s!r} is not a number")
    return float(s)
