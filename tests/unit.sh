#!/usr/bin/env bash
# ============================================================================
# unit.sh   Runs test files and prints each result as it ends
# ============================================================================
set -uo pipefail

usage() {
    echo "usage: tests/unit.sh OUTPUT [-with COMMAND] FILE... [-with COMMAND FILE...]" >&2
    exit 2
}

(($# >= 2)) || usage
output=$1
shift
mkdir -p "$(dirname "$output")" || exit 2
: > "$output" || exit 2

part=$(mktemp) || exit 2
trap 'rm -f "$part"' EXIT

# tcltest's closing line, fields separated by tabs
gap='[[:space:]]+'
number='([0-9]+)'
total_line="^([^[:space:]]+):${gap}Total${gap}${number}${gap}Passed${gap}${number}"
total_line+="${gap}Skipped${gap}${number}${gap}Failed${gap}${number}[[:space:]]*\$"

runner=tclsh
files=0
passed=0
failed=0
failing=()

# ----------------------------------------------------------------------------
# One file
# ----------------------------------------------------------------------------

run_file() {
    local file=$1 name start status seconds lines count verdict fault=""
    name=$(basename "$file")
    start=$SECONDS

    # Lines that start with timing: reach the stage log as they are printed
    $runner "$file" </dev/null 2>&1 | tee "$part" | { grep --line-buffered '^timing: ' || true; }
    status=${PIPESTATUS[0]}
    seconds=$((SECONDS - start))
    cat "$part" >> "$output"

    # Exactly one closing line, and it must name the file
    lines=$(grep -E "$total_line" "$part")
    count=$(grep -cE "$total_line" "$part")
    if ((count == 0)); then
        verdict="$name: no Total line, exit status $status"
        fault=yes
    elif ((count > 1)); then
        verdict="$name: $count Total lines, exit status $status"
        fault=yes
    else
        [[ $lines =~ $total_line ]]
        local said=${BASH_REMATCH[1]} total=${BASH_REMATCH[2]} pass=${BASH_REMATCH[3]}
        local skip=${BASH_REMATCH[4]} fail=${BASH_REMATCH[5]}
        passed=$((passed + pass))
        failed=$((failed + fail))
        verdict="$name: Total $total Passed $pass Skipped $skip Failed $fail"
        if [[ $said != "$name" ]]; then
            verdict+=", Total line names $said"
            fault=yes
        fi
        # Status 1 is the usual end of a file with failed tests
        if ((fail > 0)); then
            fault=yes
        elif ((status != 0)); then
            verdict+=", exit status $status"
            fault=yes
        fi
    fi

    # A failing file shows its own output, which build/unit.out also keeps
    if [[ -n $fault ]]; then
        cat "$part"
        failing+=("$name")
    fi
    echo "$verdict ($seconds s)"
}

# ----------------------------------------------------------------------------
# All files
# ----------------------------------------------------------------------------

while (($#)); do
    if [[ $1 == -with ]]; then
        (($# >= 2)) || usage
        runner=$2
        shift 2
        continue
    fi
    run_file "$1"
    files=$((files + 1))
    shift
done

echo "$passed passed, $failed failed"
if ((files == 0)); then
    echo "no test files were run"
    exit 1
fi
if ((${#failing[@]})); then
    echo "failing test files: ${failing[*]}"
    exit 1
fi
