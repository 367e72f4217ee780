# ----------------------------------------------------------------------
# checks.sh   Check helpers shared by the benchmark tests
# ----------------------------------------------------------------------

checks=0
failed=0

# check NAME EXPECTED_STATUS EXPECTED_TEXT COMMAND...
check() {
    local name=$1 expected=$2 text=$3 output status outcome=ok
    shift 3
    output=$("$@" 2>&1)
    status=$?
    if [[ $expected == pass ]] && ((status != 0)); then
        outcome="failed with status $status"
    elif [[ $expected == fail ]] && ((status == 0)); then
        outcome="passed, should fail"
    elif [[ $output != *"$text"* ]]; then
        outcome="no '$text' in its output"
    fi
    checks=$((checks + 1))
    if [[ $outcome == ok ]]; then
        echo "ok   $name"
    else
        failed=$((failed + 1))
        echo "FAIL $name: $outcome"
        printf '%s\n' "$output" | sed 's/^/     /'
    fi
}

# check_value NAME EXPECTED_OUTPUT COMMAND...
check_value() {
    local name=$1 expected=$2 output
    shift 2
    output=$("$@" 2>&1)
    checks=$((checks + 1))
    if [[ $output == "$expected" ]]; then
        echo "ok   $name"
    else
        failed=$((failed + 1))
        echo "FAIL $name: gave '$output', expected '$expected'"
    fi
}
