#!/usr/bin/env bash
# Installs what savt's jobs and tests use on a fresh machine of this kind, and checks that
# the EDA tools are on PATH. A missing tool stops here, by name.
set -euo pipefail
export RUSTUP_HOME="${RUSTUP_HOME:-/root/.rustup}"

need_apt=()
/usr/bin/python3 -c 'import pytest' 2>/dev/null || need_apt+=(python3-pytest)
command -v make >/dev/null 2>&1 || need_apt+=(make)
if [ ${#need_apt[@]} -gt 0 ]; then
    echo "setup: installing ${need_apt[*]} from Debian's packages"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}" >/dev/null
fi

missing=0
for tool in ngspice sta yosys magic netgen cargo; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "setup: error: '$tool' is not on PATH" >&2
        missing=1
    fi
done
[ -n "${PDK_ROOT:-}" ] || { echo "setup: error: PDK_ROOT is not set" >&2; missing=1; }
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "setup: error: \$PDK_ROOT/sky130A is missing" >&2; missing=1; }
exit $missing
