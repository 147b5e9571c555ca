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

limit=${BRENK_TEST_TIMEOUT:-300}

# Magic would load a .test argument as a layout, so the file is sourced from
# standard input. The test file exits with its own status, and the trailing
# exit catches an error that stops it before that. The time limit is there
# because a Magic prompt at the end of standard input repeats for ever.
status=0
printf 'source {%s}\nexit 3\n' "$test_file" |
    timeout --kill-after=10 "$limit" magic -dnull -noconsole -rcfile "$magicrc" ||
    status=$?
if ((status == 124 || status == 137)); then
    echo "magic.sh: $1 stopped after $limit s" >&2
fi
exit $status
