#!/usr/bin/env bash
# ----------------------------------------------------------------------
# parse_speed.sh  Liberty parse time against Yosys and OpenSTA
# ----------------------------------------------------------------------
set -uo pipefail

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

YOSYS="${YOSYS:-yosys}"
STA="${STA:-sta}"
RUNS="${RUNS:-7}"
TIME=/usr/bin/time

fail() {
    echo "parse_speed: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------
# Arithmetic on whole microseconds and kilobytes
# ----------------------------------------------------------------------

microseconds() {
    # The decimal separator follows the locale, so every non-digit is dropped
    local now="${EPOCHREALTIME//[!0-9]/}"
    echo $((10#$now))
}

# Middle value of an odd count of whole numbers
median() {
    (($# > 0 && $# % 2 == 1)) || fail "median needs an odd count of values, got $#"
    local value
    for value in "$@"; do
        [[ $value =~ ^[0-9]+$ ]] || fail "median of a value that is not a whole number: '$value'"
    done
    printf '%s\n' "$@" | sort -n | sed -n "$((($# + 1) / 2))p"
}

# Quotient to two decimals
ratio() {
    local numerator=$1 denominator=$2
    [[ $numerator =~ ^[0-9]+$ && $denominator =~ ^[0-9]+$ ]] ||
        fail "ratio of values that are not whole numbers: '$numerator' / '$denominator'"
    ((denominator > 0)) || fail "ratio with a zero denominator"
    awk -v n="$numerator" -v d="$denominator" 'BEGIN { printf "%.2f\n", n / d }'
}

seconds() {
    awk -v us="$1" 'BEGIN { printf "%.3f\n", us / 1e6 }'
}

# ----------------------------------------------------------------------
# One run of one tool
# ----------------------------------------------------------------------

# Command line of a tool on the library, into COMMAND
command_of() {
    case $1 in
        alder-leak) COMMAND=("$ALDER_LEAK" parse "$LIBRARY") ;;
        yosys) COMMAND=("$YOSYS" -q -p "read_liberty -lib $LIBRARY") ;;
        opensta) COMMAND=("$STA" -no_init -no_splash -exit "$SCRATCH/read.tcl") ;;
        *) fail "no command for tool $1" ;;
    esac
}

# Wall time of one whole run in microseconds
timed_run() {
    local tool=$1 log="$SCRATCH/$1.log" start end status
    command_of "$tool"
    start=$(microseconds)
    "${COMMAND[@]}" > "$log" 2>&1
    status=$?
    end=$(microseconds)
    if ((status != 0)); then
        tail -n 5 "$log" >&2
        fail "$tool run failed with exit status $status"
    fi
    echo $((end - start))
}

# Peak resident memory of one run in kilobytes
memory_run() {
    local tool=$1 log="$SCRATCH/$1.memory.log" peak
    command_of "$tool"
    "$TIME" -o "$SCRATCH/peak" -f %M "${COMMAND[@]}" > "$log" 2>&1 || {
        tail -n 5 "$log" >&2
        fail "$tool run under $TIME failed"
    }
    peak=$(< "$SCRATCH/peak")
    [[ $peak =~ ^[0-9]+$ ]] || fail "$TIME gave no peak memory for $tool: '$peak'"
    echo "$peak"
}

# ----------------------------------------------------------------------
# Benchmark
# ----------------------------------------------------------------------

main() {
    (($# == 2)) || fail "usage: parse_speed.sh ALDER_LEAK LIBERTY_FILE"
    ALDER_LEAK=$1
    LIBRARY=$2

    # Inputs and tools
    [[ $RUNS =~ ^[0-9]+$ ]] || fail "RUNS must be a whole number, got '$RUNS'"
    ((RUNS >= 5)) || fail "RUNS must be at least 5, got $RUNS"
    ((RUNS % 2 == 1)) || fail "RUNS must be odd so that the median is one run, got $RUNS"
    [[ -f $LIBRARY ]] || fail "library $LIBRARY is missing"
    [[ $LIBRARY =~ ^[A-Za-z0-9_./+-]+$ ]] || fail "library path $LIBRARY has characters the commands cannot carry"
    local tool
    for tool in "$ALDER_LEAK" "$YOSYS" "$STA" "$TIME"; do
        command -v "$tool" > /dev/null || fail "$tool is not installed"
    done

    SCRATCH=$(mktemp -d) || fail "cannot make a scratch folder"
    trap 'rm -rf "$SCRATCH"' EXIT
    echo "read_liberty $LIBRARY" > "$SCRATCH/read.tcl"

    # Runs interleaved so that a slow spell of the machine hits every tool
    local tools=(alder-leak yosys opensta) round
    declare -A times peaks medians
    for ((round = 1; round <= RUNS; round++)); do
        for tool in "${tools[@]}"; do
            times[$tool]+="$(timed_run "$tool") " || exit 1
        done
    done
    for tool in "${tools[@]}"; do
        # shellcheck disable=SC2086
        medians[$tool]=$(median ${times[$tool]}) || exit 1
        peaks[$tool]=$(memory_run "$tool") || exit 1
    done

    # Report
    echo "parse of $(basename "$LIBRARY"), median of $RUNS runs"
    printf '%-12s %10s %12s\n' tool "median (s)" "peak (kB)"
    for tool in "${tools[@]}"; do
        printf '%-12s %10s %12s\n' "$tool" "$(seconds "${medians[$tool]}")" "${peaks[$tool]}"
    done
    printf '%-22s %6s %8s\n' ratio time memory
    for tool in yosys opensta; do
        printf '%-22s %6s %8s\n' "alder-leak/$tool" \
            "$(ratio "${medians[alder-leak]}" "${medians[$tool]}")" \
            "$(ratio "${peaks[alder-leak]}" "${peaks[$tool]}")"
    done
}

if [[ ${BASH_SOURCE[0]} == "$0" ]]; then
    main "$@"
fi
