#!/usr/bin/env bash
# ----------------------------------------------------------------------
# cache_speed.sh  Characterisation with an empty and a warm cache
# ----------------------------------------------------------------------
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
# shellcheck source=parse_speed.sh
source "$here/parse_speed.sh"

CELLS="${CELLS:-}"
SCENARIOS="${SCENARIOS:-}"
HEADER="${HEADER:-headers/tt_025C_1v80.lib}"
EXTRACTED="${EXTRACTED:-build/extracted}"

# Summary line of one process: "CELL: N states in M cases on 2 netlists, S simulated, C from the cache"
counts_of() {
    local log=$1 line
    line=$(grep -E '^[A-Za-z0-9_]+: [0-9]+ states in [0-9]+ cases on 2 netlists, [0-9]+ simulated, [0-9]+ from the cache$' "$log" | tail -n 1)
    [[ -n $line ]] || fail "no summary line in $log"
    [[ $line =~ ([0-9]+)\ simulated,\ ([0-9]+)\ from ]] || fail "summary line not understood: $line"
    echo "${BASH_REMATCH[1]} ${BASH_REMATCH[2]}"
}

# Every cell one after another; prints microseconds, simulations and cache hits
characterise_all() {
    local pass=$1 cell name start end status simulated=0 cached=0 counts
    local scenario_args=()
    for scenario in $SCENARIOS; do
        scenario_args+=(--scenario "$scenario")
    done
    start=$(microseconds)
    for cell in $CELLS; do
        name=$(basename "$cell" .toml)
        "$ALDER_LEAK" characterise --cell "$cell" --header "$HEADER" \
            --library-name 'alder_leak_{scenario}__bench' "${scenario_args[@]}" \
            --extracted "$EXTRACTED/$name.spice" \
            --cells-dir "$SCRATCH/cells" --records-dir "$SCRATCH/records" --cache "$SCRATCH/cache" \
            --run-dir "$SCRATCH/run/$name" > "$SCRATCH/$pass.$name.log" 2>&1
        status=$?
        if ((status != 0)); then
            tail -n 5 "$SCRATCH/$pass.$name.log" >&2
            fail "$pass run of $name failed with exit status $status"
        fi
        counts=$(counts_of "$SCRATCH/$pass.$name.log") || exit 1
        simulated=$((simulated + ${counts% *}))
        cached=$((cached + ${counts#* }))
    done
    end=$(microseconds)
    echo "$((end - start)) $simulated $cached"
}

main() {
    (($# == 1)) || fail "usage: CELLS='cells/A.toml ...' SCENARIOS='scenarios/S.toml ...' cache_speed.sh ALDER_LEAK"
    ALDER_LEAK=$1
    command -v "$ALDER_LEAK" > /dev/null || fail "$ALDER_LEAK is not installed"
    [[ -n $CELLS ]] || fail "CELLS names no cell description"
    local file
    for file in $CELLS $SCENARIOS "$HEADER"; do
        [[ -f $file ]] || fail "$file is missing"
    done
    for file in $CELLS; do
        file="$EXTRACTED/$(basename "$file" .toml).spice"
        [[ -f $file ]] || fail "$file is missing (make $file)"
    done

    SCRATCH=$(mktemp -d) || fail "cannot make a scratch folder"
    trap 'rm -rf "$SCRATCH"' EXIT

    # Cold, then warm with the libraries and records removed
    local cold warm
    cold=$(characterise_all cold) || exit 1
    rm -rf "$SCRATCH/cells" "$SCRATCH/records"
    warm=$(characterise_all warm) || exit 1
    read -r cold_time cold_simulated cold_cached <<< "$cold"
    read -r warm_time warm_simulated warm_cached <<< "$warm"

    # Report
    local cells scenarios
    cells=$(wc -w <<< "$CELLS")
    scenarios=$(wc -w <<< "$SCENARIOS")
    echo "characterisation of $cells cells, nominal and $scenarios scenarios, one process at a time"
    printf '%-6s %10s %12s %15s\n' run "wall (s)" simulations "from the cache"
    printf '%-6s %10s %12s %15s\n' cold "$(seconds "$cold_time")" "$cold_simulated" "$cold_cached"
    printf '%-6s %10s %12s %15s\n' warm "$(seconds "$warm_time")" "$warm_simulated" "$warm_cached"
    printf 'warm/cold %s\n' "$(ratio "$warm_time" "$cold_time")"
}

if [[ ${BASH_SOURCE[0]} == "$0" ]]; then
    main "$@"
fi
