"""The four written libraries (work/lib/hd_<corner>_<kind>.lib): their corners (operating
conditions) and netlist kinds, and the savt runs a written library names.

Imports only the standard library and the shared tools and decimals.
"""

import re
from pathlib import Path

from .decimals import number
from .tools import REPO, CheckError

# corner name: (process, temperature C, supply V) as the specification's section 4.1 gives it
CORNERS = {"hot150": ("tt", 150.0, 1.80), "tt100": ("tt", 100.0, 1.80)}
NETLIST_KINDS = ("plain", "extracted")
LIBRARIES = tuple((c, k) for c in CORNERS for k in NETLIST_KINDS)


def library_path(corner, kind):
    return REPO / "work" / "lib" / f"hd_{corner}_{kind}.lib"


def corner_condition_name(corner):
    """"tt_150C_1v80" for hot150: the operating_conditions name the corner's library carries."""
    if corner not in CORNERS:
        raise CheckError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    proc, temp, volt = CORNERS[corner]
    return f"{proc}_{temp:g}C_{volt:.2f}".replace(".", "v")


def library_corner(lib, corner):
    """The corner's temperature (C) as the library's operating_conditions give it, after
    checking them against the corner name: one operating_conditions group, named for the corner
    (e.g. tt_150C_1v80) and the default, with the corner's temperature and voltage;
    nom_temperature and nom_voltage the same; the library named savt_hd__<that name>."""
    _, temp, volt = CORNERS.get(corner, (None, None, None))
    name = corner_condition_name(corner)
    where = lib.where()
    ocs = lib.sub("operating_conditions")
    if len(ocs) != 1:
        raise CheckError(f"{where}: {len(ocs)} operating_conditions groups, not 1 (corner {corner})")
    oc = ocs[0]
    if oc.name().strip('"') != name:
        raise CheckError(f"{oc.where()}: operating_conditions {oc.name()!r}, not {name!r} of corner {corner}")
    def equal_to_corner(group, key, want, label):
        v = group.attrs.get(key)
        if v is None:
            raise CheckError(f"{group.where()}: {label} has no {key}")
        got = number(v[0], f"{lib.path}:{v[1]}")
        if abs(got - want) > 1e-9:
            raise CheckError(f"{lib.path}:{v[1]}: {key} {got:g}, not {want:g} of corner {corner}")

    for key, want in (("temperature", temp), ("voltage", volt)):
        equal_to_corner(oc, key, want, f"operating_conditions {name}")
    d = lib.attrs.get("default_operating_conditions")
    if d is None or d[0].strip('"') != name:
        raise CheckError(f"{where}: default_operating_conditions is not {name!r}")
    for key, want in (("nom_temperature", temp), ("nom_voltage", volt)):
        equal_to_corner(lib, key, want, "library")
    if lib.name().strip('"') != f"savt_hd__{name}":
        raise CheckError(f"{where}: library name {lib.name()!r}, not savt_hd__{name}")
    return number(oc.attrs["temperature"][0], oc.where())


def savt_runs(path):
    """The savt run names a written library states in its comments ("savt hot, run NAME:"),
    for reports; "run not stated" when none."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        return "run not stated"
    runs = sorted(set(re.findall(r"savt hot, run ([\w.-]+)", text)))
    return ", ".join(runs) if runs else "run not stated"
