#!/bin/bash
# The whole N2 flow for one hd cell: Magic extraction with parasitic C (extract.sh),
# Netgen LVS against the kit's netlist (lvs.sh), and only if LVS passes, the extracted
# netlist and the report are moved into OUTDIR:
#   OUTDIR/CELL.spice       extracted netlist with parasitic C (for characterisation)
#   OUTDIR/REPORTNAME       Netgen's report (mk/layout.mk names it SHORT.lvs.txt, SHORT the cell
#                           name without sky130_fd_sc_hd__, e.g. a21oi_2.lvs.txt)
# On an LVS failure the report is left as OUTDIR/REPORTNAME.failed and nothing is
# installed, so a later `make` does not take a failed run as done.
# Usage: layout/layout.sh CELL OUTDIR REPORTNAME
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
die() { echo "layout.sh: error: $*" >&2; exit 1; }
[ $# -eq 3 ] || die "usage: layout.sh CELL OUTDIR REPORTNAME"
cell=$1; outdir=$2; rname=$3
mkdir -p "$outdir"
scratch=$outdir/scratch-$cell
t0=$(date +%s.%N)
"$here/extract.sh" "$cell" "$scratch"
t1=$(date +%s.%N)
if ! "$here/lvs.sh" "$scratch/$cell.spice" "$cell" "$scratch/$rname"; then
    [ -f "$scratch/$rname" ] && cp "$scratch/$rname" "$outdir/$rname.failed"
    rm -f "$outdir/$cell.spice" "$outdir/$rname"
    die "LVS of $cell failed (report: $outdir/$rname.failed, log: $scratch/$rname.log)"
fi
t2=$(date +%s.%N)
rm -f "$outdir/$rname.failed"
mv -f "$scratch/$cell.spice" "$outdir/$cell.spice.tmp" && mv -f "$outdir/$cell.spice.tmp" "$outdir/$cell.spice"
mv -f "$scratch/$rname" "$outdir/$rname.tmp" && mv -f "$outdir/$rname.tmp" "$outdir/$rname"
awk -v c="$cell" -v a="$t0" -v b="$t1" -v d="$t2" -v s="$scratch" \
    'BEGIN { printf "layout: %s extraction %.2f s, LVS %.2f s (scratch %s)\n", c, b - a, d - b, s }'
