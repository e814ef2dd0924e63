"""A pytest session's libraries and runs (Session), each made once. Imports library, deck, sim,
sta, verdict and the shared package.
"""
from __future__ import annotations

from shared.libraries import CORNERS
from shared.tools import CheckError

from .deck import make_plan
from .library import read_library
from .sim import run_sims
from .sta import run_sta
from .verdict import judge


def corner_for_temp(temp):
    for c, (_, t, _) in CORNERS.items():
        if abs(t - temp) < 1e-9:
            return c
    raise CheckError(f"no corner at {temp:g} C")


class Session:
    """The libraries, ngspice sessions and OpenSTA runs of one pytest session, each made once.
    Run (kind, temperature) follows the written library of that kind at the corner of that
    temperature (its cells, groups, states and points); the four run at most two at a time."""

    def __init__(self, folder_fn, lib_path_fn):
        self.folder_fn = folder_fn
        self.lib_path_fn = lib_path_fn
        self.libs, self.sims, self.stas = {}, {}, {}

    def library(self, corner, kind):
        if (corner, kind) not in self.libs:
            try:
                self.libs[(corner, kind)] = read_library(self.lib_path_fn(corner, kind), corner, kind)
            except CheckError as e:
                self.libs[(corner, kind)] = e
        got = self.libs[(corner, kind)]
        if isinstance(got, CheckError):
            raise got
        return got

    def prefetch(self, combos):
        """The runs of every (netlist kind, temperature) of combos not made yet, all sessions in
        one pool of two."""
        todo, plans = [], []
        for kt in combos:
            if kt in self.sims or kt in todo:
                continue
            try:
                plans.append(make_plan(self.library(corner_for_temp(kt[1]), kt[0])))
                todo.append(kt)
            except CheckError as e:
                self.sims[kt] = e
        if todo:
            for kt, res in zip(todo, run_sims(plans, self.folder_fn())):
                self.sims[kt] = res

    def sim(self, kind, temp):
        self.prefetch([(kind, temp)])
        got = self.sims[(kind, temp)]
        if isinstance(got, CheckError):
            raise CheckError(f"the {kind} runs at {temp:g} C cannot be made: {got}")
        return got

    def sta(self, corner, kind):
        if (corner, kind) not in self.stas:
            try:
                lib = self.library(corner, kind)
                self.stas[(corner, kind)] = run_sta(lib, self.folder_fn() / f"sta-{corner}-{kind}")
            except CheckError as e:
                self.stas[(corner, kind)] = e
        got = self.stas[(corner, kind)]
        if isinstance(got, CheckError):
            raise got
        return got

    def judge(self, corner, kind, sim_kind=None, sim_temp=None):
        lib = self.library(corner, kind)
        sim = self.sim(sim_kind or kind, lib.temp if sim_temp is None else sim_temp)
        return judge(lib, self.sta(corner, kind).values, sim)
