#!/bin/bash
# Extract one hd cell with Magic, with parasitic capacitance, in a scratch folder.
# Usage: layout/extract.sh CELL SCRATCH
#   copies $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/CELL.mag into SCRATCH (made
#   afresh; the kit is only read) and writes SCRATCH/CELL.spice and SCRATCH/magic.log.
# Fails (non-zero, message naming the file) when a tool, the kit or an output is missing.
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
die() { echo "extract.sh: error: $*" >&2; exit 1; }
[ $# -eq 2 ] || die "usage: extract.sh CELL SCRATCH"
cell=$1; scratch=$2
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
command -v magic >/dev/null || die "magic is not on PATH"
mag=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
[ -f "$mag" ] || die "$mag: no such layout view"
[ -f "$rc" ] || die "$rc: no such Magic start-up file"
rm -rf "$scratch"
mkdir -p "$scratch"
cp "$mag" "$scratch/"
chmod u+w "$scratch/$cell.mag"
cp "$here/extract.tcl" "$scratch/"
(
    cd "$scratch"
    SAVT_CELL=$cell SAVT_OUT=$cell.spice \
        magic -dnull -noconsole -rcfile "$rc" extract.tcl </dev/null >magic.log 2>&1
) || die "magic failed (log: $scratch/magic.log): $(tail -n 3 "$scratch/magic.log" | tr '\n' ' ')"
out=$scratch/$cell.spice
[ -s "$out" ] || die "$out: Magic wrote no netlist (log: $scratch/magic.log)"
grep -q "^\.subckt $cell " "$out" || die "$out: no '.subckt $cell' line"
grep -q '^X' "$out" || die "$out: no device in the extracted netlist"
grep -q '^C' "$out" || die "$out: no parasitic capacitor in the extracted netlist"
echo "extracted $out"
