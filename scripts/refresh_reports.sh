#!/usr/bin/env bash
# `make reports`, after a full run: copies the run's reports into the committed reports folder
# and the run's sample library onto the committed sample.
#   scripts/refresh_reports.sh RUN_REPORTS SAMPLE_LIB COMMITTED COMMITTED_SAMPLE
#   (the Makefile: work/reports work/lib/hd_hot150_plain.lib reports lib/hd_hot150_plain.lib)
# Every report the committed folder holds (*.txt) must have a non-empty counterpart in
# RUN_REPORTS, so none stays behind from an older run; a report RUN_REPORTS adds is copied in
# too. Everything is checked before anything is copied: a failure leaves COMMITTED and
# COMMITTED_SAMPLE as they were.
set -euo pipefail
if [ $# -ne 4 ]; then
    echo "usage: $0 RUN_REPORTS SAMPLE_LIB COMMITTED COMMITTED_SAMPLE" >&2
    exit 2
fi
src=$1 sample=$2 dest=$3 dest_sample=$4
shopt -s nullglob
bad=0
[ -d "$src" ] || { echo "refresh_reports: $src: no such folder (run make test)" >&2; exit 1; }
[ -d "$dest" ] || { echo "refresh_reports: $dest: no such folder" >&2; exit 1; }
[ -d "$(dirname "$dest_sample")" ] || { echo "refresh_reports: $(dirname "$dest_sample"): no such folder" >&2; exit 1; }
[ -s "$sample" ] || { echo "refresh_reports: $sample: missing or empty" >&2; bad=1; }
new=("$src"/*.txt)
[ ${#new[@]} -gt 0 ] || { echo "refresh_reports: $src: no reports" >&2; bad=1; }
for f in "${new[@]}"; do
    [ -s "$f" ] || { echo "refresh_reports: $f: empty" >&2; bad=1; }
done
for f in "$dest"/*.txt; do
    name=$(basename "$f")
    [ -e "$src/$name" ] || { echo "refresh_reports: $src/$name: not written by this run (committed as $f)" >&2; bad=1; }
done
[ $bad -eq 0 ] || exit 1
cp -- "${new[@]}" "$dest"/
cp -- "$sample" "$dest_sample"
echo "refresh_reports: copied ${#new[@]} report(s) from $src into $dest, and $sample onto $dest_sample"
