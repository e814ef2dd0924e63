#!/usr/bin/env bash
# Merges per-cell Liberty files written by `savt hot` (each a whole library holding one cell)
# into one library: scripts/merge_liberty.sh [--leave-out LIST] OUT.lib IN.lib [IN.lib ...]
#
# Every input must be savt's layout: `library ("name") {`, the header, then its
# `lu_table_template` groups, then its `cell` groups, then a closing `}` alone on the last
# line. The headers (everything before the first template) must be the same in every input;
# templates of the same name must be the same; a cell name may occur once. The output is the
# header, each template once, every cell in input order, and `}`; it is written beside OUT and
# renamed into place, so a failed merge leaves OUT as it was.
#
# --leave-out LIST: a list file of hd cell names (one per line, `#` comments, may be empty;
# lists/extracted-left-out.txt for the extracted libraries). An input whose cells are all named
# there is not merged (each is said on stdout); an input holding a listed and an unlisted cell,
# a line of the list that is not one hd cell name, or every input left out fails the merge.
set -euo pipefail
leave_out=
if [ "${1:-}" = "--leave-out" ]; then
  [ $# -ge 2 ] || { echo "usage: $0 [--leave-out LIST] OUT.lib IN.lib [IN.lib ...]" >&2; exit 2; }
  leave_out=$2
  shift 2
fi
if [ $# -lt 2 ]; then
  echo "usage: $0 [--leave-out LIST] OUT.lib IN.lib [IN.lib ...]" >&2
  exit 2
fi
out=$1
shift
for f in "$@"; do
  [ -s "$f" ] || { echo "merge_liberty: $f: missing or empty" >&2; exit 1; }
done
if [ -n "$leave_out" ]; then
  [ -f "$leave_out" ] || { echo "merge_liberty: $leave_out: left-out list not found" >&2; exit 1; }
  declare -A gone=()
  n=0
  while IFS= read -r line || [ -n "$line" ]; do
    n=$((n + 1))
    s=${line%%#*}
    read -r -a words <<< "$s" || true
    [ ${#words[@]} -eq 0 ] && continue
    if [ ${#words[@]} -ne 1 ] || [[ ! ${words[0]} =~ ^sky130_fd_sc_hd__[A-Za-z0-9_]+$ ]]; then
      echo "merge_liberty: $leave_out:$n: not one hd cell name: $line" >&2
      exit 1
    fi
    gone[${words[0]}]=1
  done < "$leave_out"
  kept=()
  for f in "$@"; do
    names=$(sed -n 's/^    cell ("\([^"]*\)") {$/\1/p' "$f")
    nin=0; nout=0
    for c in $names; do
      if [ -n "${gone[$c]:-}" ]; then nout=$((nout + 1)); else nin=$((nin + 1)); fi
    done
    if [ $nout -gt 0 ] && [ $nin -gt 0 ]; then
      echo "merge_liberty: $f: holds cells named in $leave_out and cells not named there" >&2
      exit 1
    fi
    if [ $nout -gt 0 ]; then
      echo "merge_liberty: left out $(echo $names) ($f), named in $leave_out"
    else
      kept+=("$f")
    fi
  done
  if [ ${#kept[@]} -eq 0 ]; then
    echo "merge_liberty: every input is named in $leave_out: nothing to merge into $out" >&2
    exit 1
  fi
  set -- "${kept[@]}"
fi
tmp="$out.tmp$$"
trap 'rm -f "$tmp"' EXIT
awk '
function fail(msg) { printf "merge_liberty: %s:%d: %s\n", FILENAME, FNR, msg > "/dev/stderr"; bad = 1; exit 1 }
FNR == 1 {
  if (NR > 1 && !closed) { FILENAME = prev; FNR = prevn; fail("no closing } on the last line") }
  nfiles++; state = "head"; head = ""; closed = 0
  if ($0 !~ /^library \("[^"]*"\) \{$/) fail("first line is not library (\"name\") {")
  if (nfiles == 1) lib = $0; else if ($0 != lib) fail("library name differs from the first input: " $0)
  prev = FILENAME
  next
}
{ prev = FILENAME; prevn = FNR }
closed { if ($0 ~ /^[ \t]*$/) next; fail("text after the closing }") }
/^\}$/ {
  if (state == "tmpl") fail("file ends inside a template")
  if (state == "head") fail("no cell group")
  closed = 1; next
}
/^    lu_table_template \("[^"]*"\) \{$/ {
  if (state == "cell") fail("template after a cell group")
  if (state == "head") end_head()
  state = "tmpl"; tname = $0; ttext = $0 "\n"; next
}
/^    cell \("[^"]*"\) \{$/ {
  if (state == "tmpl") fail("cell inside a template")
  if (state == "head") end_head()
  state = "cell"
  name = $0; sub(/^    cell \("/, "", name); sub(/"\) \{$/, "", name)
  if (name in cells) fail("cell " name " occurs twice")
  cells[name] = 1
  body = body $0 "\n"; next
}
state == "head" { head = head $0 "\n"; next }
state == "tmpl" {
  ttext = ttext $0 "\n"
  if ($0 == "    }") {
    if (tname in tmpl) { if (tmpl[tname] != ttext) fail("template differs from one of the same name: " tname) }
    else { tmpl[tname] = ttext; torder[++nt] = tname }
    state = "between"
  }
  next
}
state == "between" { if ($0 ~ /^[ \t]*$/) next; fail("unexpected line between templates: " $0) }
state == "cell" { body = body $0 "\n"; next }
function end_head() {
  if (nfiles == 1) common = head
  else if (head != common) fail("header differs from the first input")
}
END {
  if (bad) exit 1
  if (!closed) { FILENAME = prev; FNR = prevn; fail("no closing } on the last line") }
  printf "%s\n%s", lib, common
  for (k = 1; k <= nt; k++) printf "%s", tmpl[torder[k]]
  printf "%s}\n", body
}
' "$@" > "$tmp"
mv "$tmp" "$out"
trap - EXIT
echo "merge_liberty: wrote $out from $# cell file(s)"
