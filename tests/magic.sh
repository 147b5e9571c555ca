#!/usr/bin/env bash
# ============================================================================
# magic.sh   Runs one tcltest file inside Magic in batch
# ============================================================================
set -euo pipefail

if (($# != 1)); then
    echo "usage: tests/magic.sh FILE.test" >&2
    exit 2
fi
test_file=$(realpath -e "$1")
here=$(dirname "$(realpath -e "$0")")
pdk_root=${PDK_ROOT:-/opt/pdk}
magicrc=$pdk_root/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
[ -f "$magicrc" ] || { echo "missing kit file: $magicrc" >&2; exit 1; }

# Tcl commands the test file may run before it is stopped. celem.test
# needs between 535,000 and 550,000.
limit=${BRENK_TEST_COMMANDS:-3000000}

# Magic would load a .test argument as a layout, so the file is sourced from
# standard input. The test file exits with its own status. Status 3 means it
# stopped on an error or ended without exit, and 124 that it hit the limit.
printf 'source {%s}\nbrenk_counted {%s} %s\nexit 3\n' \
    "$here/counted.tcl" "$test_file" "$limit" |
    magic -dnull -noconsole -rcfile "$magicrc"
