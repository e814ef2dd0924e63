"""G2, unseen points (the specification, section 5.3): every cell, every timing group and every
table kind of a written library, as OpenSTA interpolates the written tables, against direct
transistor-level ngspice runs of the netlist the library was made from. The checks' own code:
nothing is imported from savt's src/ or templates/; the Liberty reader, the corner check,
the ngspice error forms, the Liberty expression reader and the netlist port reader are the
checks' own shared ones (checks/shared/).

What is judged, per library (work/lib/hd_<corner>_<kind>.lib): every cell it holds, every
timing group of that cell's output and every table kind of the group (read_library; a
three_state_disable group holds cell_rise and cell_fall only, the specification's section 4.4,
and a transition table there is refused naming its file and line). For each cell,
POINTS_PER_CELL points on the cell's own axes (cell_points): each the geometric middle of one
interval of the written slew axis and one of the written load axis (4 significant digits), so
that no table holds it; the last interval of each axis, and of both at once, holds one
(check_points refuses a set that does not).

Loads: the written load axis is total_output_net_capacitance, and OpenSTA adds the driver pin's
own capacitance to the net. A point's load is the EXTERNAL load X: the direct runs' load
capacitor (the netlist holds the pin's own capacitance) and OpenSTA's set_load. OpenSTA looks a
table of a rising output (cell_rise, rise_transition; the disable group's cell_rise, 0 -> Z) up
at X + the pin's rise_capacitance and one of a falling output at X + fall_capacitance, read
from the written output pin (capacitance for both where only it is written; X alone where the
pin writes none, as the six cells other than einvp_2 do). X is the load interval's geometric
middle less the mean of the two capacitances, and check_points holds both lookups of every
point between a quarter and three quarters of the intended interval. At each point:

- ngspice (checks/decks/g2_cells.sp, one session per library, all cells, groups and states in
  it): per timing group, one copy of the cell per sensitising state of the other inputs, worked
  out here from the written function and three_state (group_jobs); the reference value of a
  table kind at a point is the GREATEST over the states that give that table kind, as the
  written value is (section 4.4). Measurement (the data-flow contract's definitions): linear
  input ramp whose 20-80 % time is the slew (0-100 % in slew / 0.6); ideal load capacitor;
  delay 50 % to 50 %; transition 20 % to 80 % of VDD. three_state_enable: the output held at
  the rail opposite its enabled level by R_PULL = 20 kOhm through a switch that opens at
  T_SWITCH, before the enabling edge starts at T1; delay and transition as above.
  three_state_disable (the release of the driver, section 4.4): the output held by an ideal
  source at 10 % of VDD from its enabled level (0.1 VDD for 0 -> Z, the copy driven low; 0.9
  VDD for 1 -> Z), so the load carries no current and the value is flat in load; the driving
  current is the sum of |drain current| of the cell's transistors with drain or source on the
  output net and the polarity that drives the enabled level (nfets for 0 -> Z, pfets for 1 ->
  Z), found from the netlist by the checks' own reader (g2/devices.py; never by instance name:
  Magic names them otherwise than the kit); its value when the input's ramp starts (T1, the
  operating point's); the release is the LAST time it falls through RELEASE = 10 % of that
  value (an earlier dip by the input's coupling is passed over); delay = release - the input's
  50 % crossing; no transition. A transient that measures a release steps at most STEP_RELEASE
  whatever the load. Each transient starts from the DC operating point (the settled state)
  with every ramp at its start level and moves every ramp once: one transient per point with
  all ramps rising, one with all falling. The settled state is the definite one: a node inside a series stack
  that an edge leaves floating (o22ai_1's a_307_297# between its A1 and A2 pfets when A2 is
  low and A1 high) settles by leakage over tens of nanoseconds, and an edge measured soon after
  the opposite one finds it at another level, so its output edge comes out faster than from
  the settled state (the report's runs at the table points around a failing value show such a
  difference as one between the check's own values and the written ones there).
- OpenSTA (tcl/g2_dcalc.tcl, report_dcalc from each related pin to the output, set_load X): the
  delay and slew of every arc at the point. report_dcalc reports every table kind of every
  group here, three_state_enable (arcs `TE ^ -> Z Z1` and `Z0`: cell_rise/rise_transition and
  cell_fall/fall_transition) and three_state_disable (`TE v -> Z 0Z` and `1Z`: cell_rise and
  cell_fall, a Delay and no Slew, its driver waveform slew 0) included; each lookup at X + the
  capacitance of the arc's output edge; a table kind it does not report fails the check
  (parse_dcalc), none is interpolated by the check's own code. OpenSTA 3.1 warns on reading a
  disable group without transition tables (Warning 1210, "missing rise_transition.", "missing
  fall_transition."); that warning at the line of a three_state_disable group of the library
  read is let pass and reported (disable_warnings), any other message fails.

Verdict: per library, every (cell, group, table kind, point) within G2_REL (5 %) of the
reference or G2_ABS (2 ps), whichever is larger; the worst error is reported per arc kind
(timing_type and sense) and table kind, never a median.

Cost: the transient's maximum step is tied to the fastest output edge any cell can make at the
point's loads (STEP_*), its length to the slowest (SETTLE_*), and each transient's time-point
count is bounded (count_bound): a run past its bound fails, as does a session past
NGSPICE_TIMEOUT. At most two ngspice sessions run at once (run_sims). A disable copy's driving
current below DRIVE_MIN when the edge starts, or not below RELEASE of it at the end, fails.

The code is in checks/g2/, one file per concern (checks/g2/__init__.py names the order of their
imports); this module is the gate's face: it hands on the names the tests use (`import judge_g2
as G`). The step constants a test changes are read where their code is (g2.deck, point_times).
"""
from g2.deck import STEP_CHECK, Plan, instance_nodes, make_deck, make_plan, split_plan
from g2.explain import explain_lines, explain_plans
from g2.devices import driving_devices
from g2.library import PREFIX, Library, missing_cells, read_cell, read_library
from g2.points import POINTS_PER_CELL, cell_points, check_point, check_points, interval_position, lookup_load
from g2.process import run_process
from g2.session import Session
from g2.settings import KINDS
from g2.sim import SimResult, parse_sim, run_sim, run_sims
from g2.sta import StaResult, disable_warnings, parse_dcalc, run_sta
from g2.states import group_jobs
from g2.verdict import G2_ABS, G2_REL, Verdict, arc_kinds_of, g2_item, judge

__all__ = [
    "G2_ABS", "G2_REL", "KINDS", "POINTS_PER_CELL", "PREFIX", "STEP_CHECK",
    "Library", "Plan", "Session", "SimResult", "StaResult", "Verdict",
    "arc_kinds_of", "cell_points", "check_point", "check_points", "disable_warnings", "driving_devices", "explain_lines", "explain_plans",
    "g2_item", "group_jobs", "lookup_load",
    "instance_nodes", "interval_position", "judge", "make_deck", "make_plan", "missing_cells",
    "parse_dcalc", "parse_sim", "read_cell", "read_library", "run_process", "run_sim", "run_sims",
    "run_sta", "split_plan",
]
