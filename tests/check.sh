#!/usr/bin/env bash
# make check: unit tests, the CI sample, our own checks, signoff, the pending list
set -u
cd "$(dirname "$0")/.."
BUILD=${BUILD:-build}
IXEMS=$BUILD/cmake/ixems
SAMPLE=cells/sample_ci.toml
ALLOWANCE_NS=${ALLOWANCE_NS:-2500}
passed=0
failed=0
declare -a failures=()

item() {   # item NAME STATUS
    if [ "$2" -eq 0 ]; then
        passed=$((passed + 1)); echo "PASS $1"
    else
        failed=$((failed + 1)); failures+=("$1"); echo "FAIL $1"
    fi
}

stage() { echo; echo "== $1 ($(date -u +%H:%M:%S))"; }
elapsed() { echo "   $1 took $(( $(date +%s) - $2 )) s"; }

# UNIT TESTS
stage "unit tests"
start=$(date +%s)
ctest --test-dir "$BUILD/cmake" --output-on-failure -j 2 > "$BUILD/ctest.out" 2>&1
status=$?
tail -n 40 "$BUILD/ctest.out"
summary=$(grep -E '[0-9]+% tests passed, [0-9]+ tests failed out of [0-9]+' "$BUILD/ctest.out" | tail -n 1)
if [ -z "$summary" ]; then
    item "ctest (no summary line)" 1
else
    total=$(sed -E 's/.* out of ([0-9]+).*/\1/' <<<"$summary")
    bad=$(sed -E 's/.*, ([0-9]+) tests failed.*/\1/' <<<"$summary")
    passed=$((passed + total - bad))
    failed=$((failed + bad))
    [ "$bad" -gt 0 ] && failures+=("ctest: $bad of $total")
    [ "$status" -ne 0 ] && [ "$bad" -eq 0 ] && item "ctest exit status" 1
fi
elapsed "unit tests" "$start"

# EXTRACTION
stage "extraction of the kit's layout"
start=$(date +%s)
make --no-print-directory extract BUILD="$BUILD"
item "extract" $?
elapsed "extraction" "$start"

# PLAN
stage "plan of the CI sample (allowance $ALLOWANCE_NS simulated ns)"
"$IXEMS" plan --sample "$SAMPLE" --allowance "$ALLOWANCE_NS"
item "plan within the CI allowance" $?

# CHARACTERISE
stage "characterise the CI sample"
start=$(date +%s)
"$IXEMS" characterise --sample "$SAMPLE" | tee "$BUILD/characterise.out"
item "characterise" "${PIPESTATUS[0]}"
elapsed "characterise" "$start"

stage "characterise again from the cache"
"$IXEMS" characterise --sample "$SAMPLE" > "$BUILD/characterise-again.out" 2>&1
status=$?
simulated=$(grep -E '^simulated [0-9]+ decks' "$BUILD/characterise-again.out" | awk '{print $2}')
echo "second run simulated ${simulated:-?} decks"
[ "$status" -eq 0 ] && [ "${simulated:-x}" = "0" ]
item "second run simulates nothing" $?

# OWN CHECKS
stage "own checks"
start=$(date +%s)
"$IXEMS" check --sample "$SAMPLE" | tee "$BUILD/check.out"
status=${PIPESTATUS[0]}
counts=$(grep -E '^checks: [0-9]+ passed, [0-9]+ failed' "$BUILD/check.out" | tail -n 1)
if [ -z "$counts" ]; then
    item "own checks (no summary line)" 1
else
    p=$(awk '{print $2}' <<<"$counts"); f=$(awk '{print $4}' <<<"$counts")
    passed=$((passed + p)); failed=$((failed + f))
    [ "$f" -gt 0 ] && failures+=("own checks: $f")
    [ "$status" -ne 0 ] && [ "$f" -eq 0 ] && item "own checks exit status" 1
fi
elapsed "own checks" "$start"

# SIGNOFF
stage "signoff run signoff/pads.toml"
start=$(date +%s)
signoff run signoff/pads.toml > "$BUILD/signoff.out" 2>&1
status=$?
cat "$BUILD/signoff.out"
verdict=$(tail -n 1 "$BUILD/signoff.out")
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) item "signoff: $verdict" 0 ;;
    *) item "signoff: ${verdict:-no verdict} (exit $status)" 1 ;;
esac
elapsed "signoff" "$start"

# PENDING
stage "signoff/pending"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no pending file)"; fi

echo
for f in "${failures[@]}"; do echo "failed: $f"; done
echo "$verdict"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
