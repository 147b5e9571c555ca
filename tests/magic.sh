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
pdk_root=${PDK_ROOT:-/opt/pdk}
magicrc=$pdk_root/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
command -v magic >/dev/null || { echo "missing tool: magic" >&2; exit 1; }
[ -f "$magicrc" ] || { echo "missing kit file: $magicrc" >&2; exit 1; }

# Magic would load a .test argument as a layout, so the file is sourced from
# standard input. The test file exits with its own status, and the trailing
# exit catches an error that stops it before that.
printf 'source {%s}\nexit 3\n' "$test_file" |
    magic -dnull -noconsole -rcfile "$magicrc"
