"""What savt's checks share (checks/judge_*.py): the checks' own tools, readers and figures.

One file per concern: tools (paths, tools on PATH, run folders), kit (the kit's files),
decimals (numbers as the checks read them), decks (filling checks/decks/*.sp), ngspice and sta
(the ngspice and OpenSTA runners and their output), liberty (the Liberty readers),
liberty_tables (units, tables and pin capacitances of a read library), libraries (the written
libraries and their corners), netlists (the SPICE netlist readers), misses (rows of MISSES.md),
stats (median, worst), expressions (Liberty boolean expressions).

These files import only the standard library and each other; nothing from savt's src/ or
templates/, and no judge. A check that cannot run raises tools.CheckError (missing file or
tool, a line that does not parse, a failed ngspice or sta run); the tests turn that into a
failure, never a skip.
"""
