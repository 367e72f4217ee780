#!/usr/bin/env bash
# ----------------------------------------------------------------------
# cache_speed_test.sh  Checks of the cache benchmark on a stand-in tool
# ----------------------------------------------------------------------
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
# shellcheck source=checks.sh
source "$here/checks.sh"
stubs=$(mktemp -d) || exit 1
trap 'rm -rf "$stubs"' EXIT

# Stand-in characteriser: the first call of a cell simulates 8 states, a later one hits;
# STUB_SUMMARY replaces the summary line
mkdir -p "$stubs/bin" "$stubs/cells"
cat > "$stubs/bin/alder-leak" << 'STUB'
#!/usr/bin/env bash
cell=$(basename "$3" .toml)
counter="$0.$cell.count"
count=$(($(cat "$counter" 2> /dev/null || echo 0) + 1))
echo "$count" > "$counter"
[[ ${STUB_FAIL:-} == "$count" ]] && { echo "stand-in failure"; exit 3; }
if [[ -n ${STUB_SUMMARY:-} ]]; then
    echo "$STUB_SUMMARY"
elif ((count == 1)); then
    echo "$cell: 8 states in 2 cases, 8 simulated, 0 from the cache"
else
    echo "$cell: 8 states in 2 cases, 0 simulated, 8 from the cache"
fi
STUB
chmod +x "$stubs/bin/alder-leak"
touch "$stubs/cells/one.toml" "$stubs/cells/two.toml" "$stubs/header.lib" "$stubs/demo.toml"

bench() {
    rm -f "$stubs"/bin/*.count
    (
        export CELLS="$stubs/cells/one.toml $stubs/cells/two.toml" SCENARIOS="$stubs/demo.toml" HEADER="$stubs/header.lib"
        (($# > 0)) && export "$@"
        bash "$here/cache_speed.sh" "$stubs/bin/alder-leak"
    )
}

check "cold and warm counts" pass "cold" bench
# Counts of one row of the report
counts() {
    bench | awk -v run="$1" '$1 == run { print $3, $4 }'
}

check "cold simulations summed over cells" pass "16 0" counts cold
check "warm hits summed over cells" pass "0 16" counts warm
check "missing summary line" fail "no summary line" bench STUB_SUMMARY="done"
check "garbled summary line" fail "no summary line" bench STUB_SUMMARY="one: 8 states in 2 cases, x simulated, 0 from the cache"
check "failed characterisation" fail "cold run of one failed" bench STUB_FAIL=1
check "failed warm run" fail "warm run of one failed" bench STUB_FAIL=2
check "no cells" fail "names no cell" bench CELLS=
check "missing cell description" fail "is missing" bench CELLS="$stubs/cells/none.toml"
check "missing tool" fail "is not installed" bash -c "CELLS=x bash '$here/cache_speed.sh' '$stubs/none/alder-leak'"

echo "$checks checks, $failed failed"
((failed == 0))
