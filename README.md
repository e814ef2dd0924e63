# savt

savt tells what the transistors inside sky130 hd and hdll cells do when hot (up to 150 C, past
the kit's -40..125 C), and what that does to cell delay. It drives ngspice 45 on the kit in
`$PDK_ROOT/sky130A`, extracts threshold voltage, and writes Liberty that OpenSTA and Yosys read.
The contract is the "savt specification"; what is not built yet stands on
[MISSES.md](MISSES.md).

## Two commands

On a fresh machine of this kind (the EDA tools and the kit in `$PDK_ROOT` come with it):

    make sample    # set-up, then the main job on the default sample (lists/ci-sample.txt at hot150 and tt100)
    make test      # set-up, unit tests, the main job on that sample, then every check (what .ci/run runs)

`make all` is `make test` on every cell of the specification (`CELL_LIST=lists/seven.txt`);
`make reports` runs it and refreshes the committed reports and sample library from it.

Both start with `scripts/setup.sh`, which installs the Debian packages the tests use
(`python3-pytest`) and stops by name if `ngspice`, `sta`, `yosys`, `magic`, `netgen` or `cargo`
is not on PATH. `.ci/run` runs `make test`, prints MISSES.md, and fails when the run has left
the work tree different from its last commit (`scripts/clean_tree.sh`).

How long `.ci/run` takes on 2 cores: on a fresh clone at commit 5c4db5c, with an empty HOME, run
under `taskset -c 0,1` on this 8-core machine (so savt ran 2 workers and ngspice at most 2
processes), it passed in 32 min 50 s: build, unit tests, sweep and extraction 3 min 50 s; layout
and `savt hot` of the five sample cells at the four corner and netlist pairs 15 min 10 s (224,
238, 213 and 235 s); pytest 13 min 45 s (1753 checks). The other 6 cores ran other jobs at the
time. The full run (`make all`, seven cells, 6 cores) took 24 min of `savt hot` (runs
hot-hot150-plain-20261217T165415Z-19572 to hot-tt100-extracted-20261217T171159Z-20517, whose
waveforms the committed sample and reports use) and 16 min 30 s of checks.

## Outputs and the committed reports

A run or a check writes only under `work/` (run folders, cache, layout, the libraries in
`work/lib/`, and the reports in `work/reports/`); git ignores it, so `make sample` and
`make test` leave a clone as committed. The committed copies (each report in `reports/`, and the
sample library `lib/hd_hot150_plain.lib`) change only by

    make reports   # make test from no earlier reports, then its reports and the sample copied in

which clears `work/reports/`, runs `make test`, and then, only if every step passed, copies
`work/reports/*.txt` into `reports/` and `work/lib/hd_hot150_plain.lib` onto
`lib/hd_hot150_plain.lib` (`scripts/refresh_reports.sh`; it stops, copying nothing, when a
report committed in `reports/` was not written by the run).
Each report names the runs that made its figures.

To show that a change of code changed no output, run the main job at both commits and compare
their work folders: `scripts/same_outputs.py WORK_A WORK_B` compares every library, TSV, cell
report, device table and report, with run names and cache entries masked. Two runs of
`make layout` on this machine wrote nand3_1's capacitors in different orders and numbering, so
the extracted netlists of both runs must be the same files (copy `work/layout/` across, or pass `--extracted-dir`) for the
extracted decks, and so the values, to be comparable.

## Commands

    savt devices --cells lists/twins.txt
    savt sweep --temps -40,25,125,150 --vds 0.013
    savt extract --methods yfunc
    savt hot --corner hot150 --out work/lib/

Global options: `--pdk-root` (default `$PDK_ROOT`), `--kit` (default `sky130A`), `--work`
(run folders and cache, default `work/`), `--hd-netlist` / `--hdll-netlist` (a changed copy of
a kit netlist, as the planted-fault tests use). Every command prints the run folder it used.

## Data flow

The rooms follow the data one way: kit netlist -> devices -> deck templates -> runs and cache ->
curves -> extraction -> cell tables -> Liberty -> checks. Each room imports only the rooms
named in its last column (and `src/error.rs`, which every room of `src/` may use); nothing
imports a room above it.

| room | what it holds | may import |
|---|---|---|
| `src/kit.rs` | where the kit's files are (`$PDK_ROOT`, the kit's name) | - |
| `src/netlist.rs` | the readers of the kit's SPICE and CDL netlists and of Magic's extracted ones; the subcircuit writer | - |
| `src/devices.rs` | `savt devices`: every distinct device as placed | kit, netlist, sim |
| `templates/*.sp` | the deck templates every ngspice run is filled from | - |
| `src/sim/` | filling a deck from its template, running it or taking it from the cache, one ngspice process, interrupts, the `wrdata` reader, a command's outputs as one set (a file each; the folder's `mod.rs` says which imports which) | - |
| `src/sweep.rs` | `savt sweep`: the low-VDS transfer curves | kit, devices, sim |
| `src/extract/` | `savt extract`: the curve work every method shares, the Y-function chain, the least-squares fit beside it, the S1 judge, the TSV and device report | kit, devices, sweep, sim |
| `src/logic.rs` | Liberty boolean functions, parsed and evaluated | - |
| `src/layoutview.rs` | a cell's area from the kit's Magic view | - |
| `src/liberty/` | the reader of the kit's Liberty (lexer and parser, header, index axes) and, apart from it, the writer of savt's own | - |
| `src/measure.rs` | crossings, delay and transition of an edge, a released output's timing, settling, least and greatest | liberty (the thresholds) |
| `src/cells/` | `savt hot`: corners, the cells taken, each cell's specification from the kit's Liberty, its netlist and ports, the grid, the transient deck, its stages and judge, pin capacitance, tables, TSV, cell report, limits and note (a file each; `mod.rs` lists them in order) | kit, netlist, logic, measure, layoutview, sim, liberty |
| `src/main.rs` | the command line | every command's stage |
| `mk/`, `scripts/merge_liberty.sh` | `make layout`'s rule per cell; the per-cell libraries merged into one | - |
| `layout/` | Magic's extraction and Netgen's LVS of a cell (row N2) | - |
| `tcl/`, `yosys/` | the OpenSTA and Yosys scripts of the checks | - |
| `checks/` | the pytest checks: a shared package (`checks/shared/`) and one judge module per gate (G2's code in `checks/g2/`, a file per concern, behind `checks/judge_g2.py`) | its shared package only; nothing of `src/` or `templates/` |

## What the main job does (`make sample`, `make test`, `make all`)

1. `savt devices --cells lists/twins.txt`: every distinct device as placed (model, W, L, m,
   and the hdll CDL's sa, sb, sd; the specification, section 1.4) of the seven cells of the
   specification, section 1.2, and their hdll twins, with the cells using each.
2. `savt sweep` and `savt extract --methods yfunc`: low-VDS transfer curves of each of those
   devices at -40, 25, 125 and 150 C (one ngspice control script per device, `foreach`/`alter`
   inside it), then the Y-function chain of "Extraction des paramètres électriques sur les
   transistors CMOS de technologies avancées" (section 2.1): regression 1 on Y = ID/sqrt(gm)
   (the Y-function threshold Vth and beta), regression 2 on Y1 (theta1), regression 3 on the Y
   function with theta2 taken out (the second threshold Vth2 and beta2, where the chain
   closes), and the rebuild of ID and gm; a least-squares fit of the drain-current equation
   stands beside it under its own name. Written to
   `work/yfunc.tsv` and `work/reports/device-report.txt` (`--out <dir>` puts the report in
   another folder). 150 C lies outside the models' -40 to
   125 C range: every 150 C figure extrapolates the models, and the report says so.
3. `make layout`: Magic extracts every hd cell of the cell list (make variable `CELL_LIST`,
   default `lists/ci-sample.txt`) from the kit's layout, each in a scratch copy, with parasitic
   capacitance; Netgen LVS matches each against the kit's netlist
   (`work/layout/<cell>.spice`, `work/layout/<name>.lvs.txt`, one rule per cell, so `make -j`
   runs them side by side). A mismatch stops the job and names the cell.
4. `savt hot` for the cells of the list at hot150 and tt100, for the plain and the extracted
   netlist: `work/lib/<corner>/<kind>/<cell>.lib` and `.tsv` (every value, each sensitising
   state's too), and `cell-states.txt` (each state's values per arc), merged by `make libs` into
   `work/lib/hd_<corner>_<kind>.lib`. What savt knows of each cell (pins, function,
   three_state, the timing groups) is read from the kit's Liberty; the states each arc is run in
   come from the function, and the greatest value over them is written (the specification,
   section 4.4). einvp_2's three_state_enable is measured with a pull of 20 kohm on the output
   that a switch lets go before TE rises (`R_PULL`); its three_state_disable as the release of
   the driver: the output held at 10 % of the supply from its enabled level, delay to the last
   time the summed drain current of the devices that drive it falls through 10 % of its value
   before the edge; cell_rise (0 -> Z) and cell_fall (1 -> Z) only, no transition tables
   (`src/cells/transient.rs`, `DISABLE_HOLD`, `DISABLE_FRACTION`). einvp_2's Z, on which the
   kit writes a capacitance, gets its own: the settled charge an outside ramp moves with Z in
   high impedance, less Z's steady leakage (`src/cells/outcap.rs`), and every einvp_2 table
   is run at an external load of the index less it, since OpenSTA adds it back to the net;
   index values below it (no net has so small a total) are not run and hold the straight line
   through the first two run columns (the library note and MISSES.md say which). `make reports` copies
   `work/lib/hd_hot150_plain.lib` (all seven cells) onto the committed sample
   `lib/hd_hot150_plain.lib`.

Everything else of the specification stands on [MISSES.md](MISSES.md).

## Checks (`make test`)

`cargo test` runs the unit and integration tests (parsers, extraction on analytic curves, the
synthetic devices of row S1, the cache, the Liberty writer against a golden file, the CLI's
errors). Then pytest runs `checks/`, after the sample run:

| check | file | what |
|---|---|---|
| S1 | `tests/synthetic.rs` | four B-source devices (`tests/cases/synth_s1_*.sp`: theta2 = 0; theta2 > 0; a pfet; theta1 < 0 with theta2 > 0) through the same sweep and extraction: the threshold within 2 mV (Vth where theta2 = 0, Vth2 where theta2 > 0), beta (beta2) and theta1 within 5 %; a current doubled or VDS read in mV is caught by value |
| N2 | `checks/test_n2_layout.py` | Magic extraction and Netgen LVS of every listed cell (a match with symmetries resolved by property, pin and net name is a match); changed copies of the extracted netlists must fail |
| entry types | `checks/test_entry_types.py` | each written cell's `function` and `three_state` against a DC truth table of its netlist over every input state, and each timing group's sense against the direction the output moves there (own deck `checks/decks/truth_dc.sp`, own code `checks/judge_entry.py`); writes `work/reports/entry-types.txt` |
| G1 | `checks/test_g1_kit.py`, `checks/judge_g1.py` | every cell of the tt100 libraries (merged and per cell) against the kit's `tt_100C_1v80`, each timing group matched by related pin, type and sense: median \|error\| per cell and per library at most 25 % plain, 10 % extracted, each value at the same external load (where an output writes its own capacitance, einvp_2's Z, the written table is looked up at the kit's index less the kit's pin capacitance plus the written one, as OpenSTA would; the kit's three_state_disable transitions, scalars 0, not compared); an extracted cell that misses is on `lists/extracted-left-out.txt` (left out of both extracted libraries by `make libs`) and on MISSES.md; writes `work/reports/g1-kit-median.txt` |
| G2 | `checks/test_g2_unseen.py`, `checks/test_g2_three_state.py`, `checks/judge_g2.py` (code in `checks/g2/`) | every cell, timing group and table kind of each library (a three_state_disable group: cell_rise and cell_fall only; a transition table there fails): own ngspice runs (`checks/decks/g2_cells.sp`, sensitising states from the written function, the greatest over them; a disable copy's output held at 10 % of VDD from its enabled level, its delay to the release of the driving devices found from the netlist) of the netlist it was made from, at its temperature, at five off-grid (slew, external load) points per cell on its own axes, against OpenSTA's `report_dcalc` (its lookups at the external load plus the output pin's rise or fall capacitance): worst error at most 5 % or 2 ps per arc kind and table kind; wrong-netlist and wrong-temperature controls; planted three-state cases on copies of the tt100 plain library; writes `work/reports/g2-unseen.txt` |
| G3 | `checks/test_g3_path.py`, `checks/judge_g3.py` | three nand3_1 in a chain, and once a library holds more than one cell kind a path through every kind it holds (side inputs tied to sensitising states), OpenSTA (set-up of section 7, `tcl/setup_sec7.tcl`) against one ngspice transient of the netlist each library was made from (`checks/decks/g3_path.sp`), at its temperature, on all four libraries: at most 10 % on each edge of each path; wrong-netlist and wrong-temperature controls (the latter a listed miss on MISSES.md) |
| G4 | `checks/test_g4_sta.py`, `checks/judge_g4.py` | OpenSTA reads each library with no message but its Warning 1210 at a three_state_disable group's line (section 4.4 against 5.5: let through in G2, G3 and G4 and listed; MISSES.md), and `report_dcalc` equals the written value at every grid point of every table of every timing group (each matched to OpenSTA's arc set of its type and sense; three-state arcs by their `Z1`/`Z0` and `0Z`/`1Z` edges; a three_state_disable group holds cell_rise and cell_fall only, a transition table there fails; set_load is the load index less the output pin's own rise or fall capacitance, which OpenSTA adds to the net, and the lookup must land on the index; an index below the pin's own capacitance, which no set_load reaches, is checked against the line through the first two index values above it, as savt writes it); the groups are those the written function and three_state imply; writes `work/reports/g4-sta.txt` |
| G5 | `checks/test_g5_yosys.py`, `checks/judge_g5.py` | Yosys maps a small design (a 4-bit ALU slice; a three-state design where einvp_2 is held) onto each library, using every cell kind it holds; a SAT miter proves the mapped netlist equal to the design; writes `work/reports/g5-yosys.txt` |
| header | `checks/test_header.py` | the written header, corner and STA set-up against the specification's values |
| limits, area | `checks/test_cell_limits.py` | every cell of every written library: every pin's max_transition is the header's default_max_transition; the output's max_capacitance recomputed from every written transition table of the output, no group left out (own interpolation; a three_state_disable group holds none); area and cell_footprint against the kit's GDS view read with KLayout; writes `work/reports/cell-limits.txt` |
| F-c | `checks/test_fc_long_l.py` | planted fault: L doubled on one nand3_1 device in a copy of the netlist; beta and the arc's delay must move outside tolerance |
| F-d, F-e, F-f | `checks/test_faults.py`, `checks/faults.py` | planted faults as patches to a copy of savt's code (built with its own target folder, run with the main run's cache for the one cell each touches): rise and fall swapped on xor2_1's A -> X negative_unate arc, nand3_1's A -> Y cell_fall written in ps under the ns unit, clkbuf_8's arc written negative_unate; each must be caught by a value outside 5 % or 2 ps on its arc against the checks' own runs (gate G2's judge; the sense by input edge), and the main run's library must pass there; writes `work/reports/faults-def.txt` |
| devices | `checks/test_indep_device.py`, `checks/judge_device.py` | every row of savt's `work/yfunc.tsv` (every device as placed and temperature) against the checks' own sweep and own Y-function chain: Vth, Vth2 within 2 mV; beta, theta1, theta2, beta2 within 5 % |
| pins | `checks/test_indep_pincap.py`, `checks/test_indep_pincap_output.py` | every input pin of every cell of every written library against the greatest, over the states of the other inputs in which the pin has an arc, of the checks' own AC figure of the steady-state charge (`checks/judge_pincap.py`, `checks/decks/pincap.sp`): rise, fall and their mean within 0.5 % (the rise/fall swap is a listed miss on MISSES.md); an output the kit's tt_100C_1v80 gives a capacitance (einvp_2's Z) must carry all three values and is judged against the greatest, over the states its written three_state releases it in, of its own settled edges' charge beyond the steady leakage (the kit's value a reference line); an output the kit gives none must carry none; writes `work/reports/pin-capacitance.txt` |
| ngspice, readers | `checks/test_ngspice_wrapper.py`, `checks/test_liberty_readers.py`, `checks/test_planted.py`, `checks/shared/` | the checks' ngspice wrapper fails on every error or warning form ngspice writes; the Liberty readers refuse a duplicate attribute; every planted copy starts with the line saying it is a deliberate test bug |
| committed files | `checks/test_committed_files.py` | `scripts/clean_tree.sh` and `.ci/run` (with a stand-in `make`) on scratch git repositories: a changed, removed or new file fails; `scripts/refresh_reports.sh` on scratch folders; no check writes into `reports/`; every MISSES.md row has its reason; no work-order words or machine folders in the docs and scripts |
| same outputs | `checks/test_same_outputs.py` | `scripts/same_outputs.py` on scratch work folders: two runs that differ only in run names and cache entries are the same; a changed value, a file on one side only, or nothing to compare is not |

Each gate has cases just past its limit on each side, and removed or garbled inputs, that must
fail. A check that cannot run (a missing tool, file or report section, an unparsed line) fails.

ABC cannot map onto a library of one cell class or without an inverter, and savt's cells hold
no plain inverter or NAND2, so the Yosys check (G5) maps through generic gates instead: `abc -g`
restricted to the gate types the library's cells implement (NAND, and AOI3, OAI4, XOR, NMUX where
a21oi_2, o22ai_1, xor2_1, mux2i_1 are held), then one techmap per gate type onto the cell chosen
for it (`yosys/g5_map/<gate>_<cell>.v`, tied inputs where the cell has more pins than the gate);
`insbuf` places clkbuf_8, and `tribuf` with a techmap places einvp_2. A SAT miter then proves the
mapped netlist equal to the design, using the functions (and three_state) the written library
states. The choices per library, and what the proof covers of the three-state outputs, are in
`checks/test_g5_yosys.py`.

## Run folders and cache

Each command makes `work/runs/<command>-<stamp>` and prints it; each rayon worker runs its
ngspice decks in its own folder there, one thread per ngspice process (`set num_threads=1`).
`SAVT_JOBS` sets the number of workers (default: the machine's cores). Results are cached in `work/cache/<key>`, the
key a SHA-256 of the deck and of every model file it loads; an entry is renamed into place only
after a clean run, so a killed run leaves none.

## Crates

clap, nom (ngspice `wrdata` parser), nalgebra (fits), rayon (one ngspice process per worker
thread). The cache key is a SHA-256 written in `src/sim/hash.rs`, since no hashing crate is among
the four.

## Reliability (the specification, section 2.5)

`tests/reliability.rs` walks a table of bad input and faults: each row gives one kind to one
command it applies to, on top of earlier outputs, and checks the exit code, that the message
names the file and line or the run, and that every earlier output is byte-for-byte unchanged.
The table holds 32 kinds of bad input and fault (67 rows).

Accepted ranges (anything else is refused, with the reason, before a run folder is made):
- `--temps` (sweep, extract): temperatures in C from -40 to 150, each once. The kit's models
  are fitted for -40 to 125 C; savt extrapolates them to 150 C (the specification, section 1.3)
  and no further.
- `--vds` (sweep, extract): the drain voltage magnitude of the low-VDS sweep, more than 0 and at
  most 0.05 V (default 0.013). The methods of the specification, section 3, read the linear
  region, VDS well below VG - Vth.
- `SAVT_JOBS`: a whole number of ngspice workers from 1 to the machine's cores
  (`std::thread::available_parallelism`); unset, savt takes the cores.
- The kit's hd Liberty header that `savt hot` writes with (`tt_100C_1v80`): time 1ns,
  voltage 1V, capacitance 1pf, current 1mA, pulling resistance 1kohm, leakage power 1nW;
  thresholds 50 % (input, output) and 20-80 % (slew), as the specification, section 4.2, fixes.
- `hot --cells`: names of the cells of the specification, section 1.2 (lists/twins.txt), or
  their hdll twins, separated by commas; a cell not built yet names its row on MISSES.md.
- Text inputs (netlists, cell lists, Liberty): UTF-8 with no byte-order mark. A cell list has
  two names a line, an hd cell and its own hdll twin, each cell once.

Each command writes its outputs as one set (`src/sim/outputs.rs`): every target is checked before
any run, and a failure while writing leaves none of the set written and every earlier file as
it was.

Runs and the cache (`src/sim/`):
- Every ngspice transient is bounded by count, never by seconds: before each point's `tran`
  the deck sets `stop after N` (`templates/cell_tran.sp`, `templates/cell_pincap.sp`), N being
  four times what the point needs (stop time over its largest step, plus its sources' corners)
  plus 1000 (`cells::time_point_bound`). A point that reaches N does not converge: the deck
  echoes a `savt-bound:` line and quits, and savt stops with an error naming the run, its
  folder and its log. ngspice's own counts bound the rest: iterations per time point (`itl4`),
  the DC sweeps' points and iterations (`itl1`, `itl2`), gmin and source stepping. `savt hot`
  prints the most time points any of its transients took against its bound.
- A cache entry's completion mark `ok` names the run that made it and holds the SHA-256 of
  every file in the entry. Each use checks them; an entry whose files changed, or that has no
  mark, is said on the standard error and made again. Temporary entries of killed runs are
  removed by the next command that uses the cache.
- SIGINT (or SIGTERM) to savt kills its ngspice children (each runs in its own process group
  and dies with the thread that started it), makes no cache entry and writes no output, and
  savt prints one line, `savt: interrupted: ...`, and exits with 130.
