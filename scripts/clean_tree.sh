#!/usr/bin/env bash
# Fails when the git work tree differs from its last commit: a changed, staged, removed or
# untracked (not ignored) file. `.ci/run` calls it after `make test`, so a run that rewrites
# a committed file, or leaves a file outside the ignored output folders (work/), fails.
#   scripts/clean_tree.sh [DIR]     (DIR: a folder of the work tree; default the current one)
# Exit 0 and "clean" when git status has nothing to say; 1 with what changed otherwise, or
# when git cannot tell (not a work tree, no git).
set -uo pipefail
dir=${1:-.}
if ! status=$(git -C "$dir" status --porcelain --untracked-files=all 2>&1); then
    echo "clean_tree: git status failed in $dir: $status" >&2
    exit 1
fi
if [ -n "$status" ]; then
    echo "clean_tree: the work tree differs from its last commit (git status --porcelain):" >&2
    printf '%s\n' "$status" >&2
    git -C "$dir" --no-pager diff --stat HEAD -- >&2 || true
    exit 1
fi
echo "clean_tree: the work tree is as committed"
