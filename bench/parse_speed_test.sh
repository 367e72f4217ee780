#!/usr/bin/env bash
# ----------------------------------------------------------------------
# parse_speed_test.sh  Checks of the parse benchmark on stand-in tools
# ----------------------------------------------------------------------
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
# shellcheck source=parse_speed.sh
source "$here/parse_speed.sh"

# shellcheck source=checks.sh
source "$here/checks.sh"
stubs=$(mktemp -d) || exit 1
trap 'rm -rf "$stubs"' EXIT
library="$here/../tests/cases/liberty/constructs.lib"

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# Stand-in tools that count their calls and fail on the call named by STUB_FAIL
make_stubs() {
    rm -rf "$stubs/bin"
    mkdir -p "$stubs/bin"
    local tool
    for tool in alder-leak yosys sta; do
        cat > "$stubs/bin/$tool" << 'STUB'
#!/usr/bin/env bash
counter="$0.count"
count=$(($(cat "$counter" 2> /dev/null || echo 0) + 1))
echo "$count" > "$counter"
[[ ${STUB_FAIL:-} == "$(basename "$0"):$count" ]] && { echo "stand-in failure"; exit 3; }
exit 0
STUB
        chmod +x "$stubs/bin/$tool"
    done
}

# The benchmark on fresh stand-ins, in a shell of its own
bench() {
    make_stubs
    (
        export YOSYS="$stubs/bin/yosys" STA="$stubs/bin/sta"
        (($# > 0)) && export "$@"
        bash "$here/parse_speed.sh" "$stubs/bin/alder-leak" "$library"
    )
}

# ----------------------------------------------------------------------
# Median and ratio
# ----------------------------------------------------------------------

check_value "median of ascending values" 4 median 1 2 3 4 5 6 7
check_value "median of descending values" 4 median 7 6 5 4 3 2 1
check_value "median in number order, not text order" 20 median 5 100 20 3 1000 7 40
check_value "median of one value" 9 median 9
check "median of an even count" fail "odd count" median 1 2
check "median of no values" fail "odd count" median
check "median of a garbled value" fail "not a whole number" median 1 x 3
check_value "ratio below one" 0.50 ratio 100 200
check_value "ratio above one" 2.00 ratio 200 100
check "ratio by zero" fail "zero denominator" ratio 1 0
check "ratio of a garbled value" fail "not whole numbers" ratio "" 3

# ----------------------------------------------------------------------
# Whole benchmark
# ----------------------------------------------------------------------

check "benchmark of working tools" pass "alder-leak/opensta" bench
check "runs at the least count" pass "median of 5 runs" bench RUNS=5
check "runs one under the least count" fail "at least 5" bench RUNS=4
check "even count of runs" fail "must be odd" bench RUNS=6
check "garbled count of runs" fail "whole number" bench RUNS=seven
check "missing Yosys" fail "is not installed" bench YOSYS="$stubs/none/yosys"
check "missing OpenSTA" fail "is not installed" bench STA="$stubs/none/sta"
check "missing library" fail "is missing" bash "$here/parse_speed.sh" "$stubs/bin/alder-leak" "$stubs/none.lib"
check "missing alder-leak" fail "is not installed" bash "$here/parse_speed.sh" "$stubs/none/alder-leak" "$library"
check "no arguments" fail "usage" bash "$here/parse_speed.sh"
check "failed alder-leak run" fail "alder-leak run failed" bench STUB_FAIL=alder-leak:1
check "failed Yosys run" fail "yosys run failed" bench STUB_FAIL=yosys:3
check "failed OpenSTA run" fail "opensta run failed" bench STUB_FAIL=sta:7
check "failed run under time" fail "opensta run under" bench STUB_FAIL=sta:8

echo "$checks checks, $failed failed"
((failed == 0))
