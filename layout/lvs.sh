#!/bin/bash
# Netgen LVS of an extracted netlist against the kit's hd netlist subcircuit, then the
# strict verdict of layout/lvs_verdict.py.
# Usage: layout/lvs.sh EXTRACTED CELL REPORT
#   writes REPORT (Netgen's comparison) and REPORT.log (Netgen's console output).
# Exit 0 only when the report says the circuits match uniquely with no property error.
set -euo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
die() { echo "lvs.sh: error: $*" >&2; exit 1; }
[ $# -eq 3 ] || die "usage: lvs.sh EXTRACTED CELL REPORT"
ext=$1; cell=$2; report=$3
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
command -v netgen >/dev/null || die "netgen is not on PATH"
[ -x /usr/bin/python3 ] || die "/usr/bin/python3 is missing"
kitnet=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
[ -f "$ext" ] || die "$ext: no such extracted netlist"
[ -f "$kitnet" ] || die "$kitnet: no such kit netlist"
[ -f "$setup" ] || die "$setup: no such Netgen setup"
/usr/bin/python3 "$here/lvs_verdict.py" --netlist "$ext" "$cell" || die "$ext: not a readable extracted netlist"
rm -f "$report" "$report.log"
netgen -batch lvs "$ext $cell" "$kitnet $cell" "$here/lvs.tcl" "$report" \
    </dev/null >"$report.log" 2>&1 || die "netgen failed (log: $report.log)"
grep -q '^LVS Done\.' "$report.log" || die "netgen did not finish (log: $report.log)"
/usr/bin/python3 "$here/lvs_verdict.py" "$report" "$cell"
