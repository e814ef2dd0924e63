# savt

savt tells what the transistors inside sky130 hd and hdll cells do when hot (up to 150 C, past
the kit's -40..125 C), and what that does to cell delay. It drives ngspice 45 on the kit in
`$PDK_ROOT/sky130A`, extracts threshold voltage, and writes Liberty that OpenSTA and Yosys read.
The contract is the specification (`../shared/specification.md`); what is not built yet stands
on [MISSES.md](MISSES.md).

## Two commands

On a fresh machine of this kind (the EDA tools and the kit in `$PDK_ROOT` come with it):

    make sample    # set-up, then the main job on the default sample (hd nand3_1 at hot150 and tt100)
    make test      # set-up, unit tests, the main job, then every check

Both start with `scripts/setup.sh`, which installs the Debian packages the tests use
(`python3-pytest`) and stops by name if `ngspice`, `sta`, `yosys`, `magic`, `netgen` or `cargo`
is not on PATH. `.ci/run` runs `make test` and prints MISSES.md.

## Commands

    savt devices --cells lists/twins.txt
    savt sweep --temps -40,25,125,150 --vds 0.013
    savt extract --methods yfunc
    savt hot --corner hot150 --out lib/

Global options: `--pdk-root` (default `$PDK_ROOT`), `--kit` (default `sky130A`), `--work`
(run folders and cache, default `work/`), `--hd-netlist` / `--hdll-netlist` (a changed copy of
a kit netlist, as the planted-fault tests use). Every command prints the run folder it used.

## Data flow

kit netlist (`src/netlist.rs`) -> devices (`src/devices.rs`) -> deck templates (`templates/*.sp`,
`src/deck.rs`) -> runs and cache (`src/runs.rs`, `src/wrdata.rs`) -> curves (`src/sweep.rs`) ->
extraction (`src/extract.rs`) -> cell tables (`src/cells.rs`) -> Liberty (`src/liberty.rs`,
merged by `mk/liberty.mk`) -> checks (`tcl/*.tcl` for OpenSTA, `yosys/` for Yosys, `checks/`).

## Crates

clap, nom (ngspice `wrdata` parser), nalgebra (fits), rayon (one ngspice process per worker
thread). The cache key is a SHA-256 written in `src/hash.rs`, since no hashing crate is among
the four.
