#!/usr/bin/env bash
# make check: unit tests, the CI sample, our own checks, the mapped design, the IBIS model, the report, signoff, the pending list
set -u
cd "$(dirname "$0")/.."
BUILD=${BUILD:-build}
IXEMS=$BUILD/cmake/ixems
SAMPLE=cells/sample_ci.toml
# The IBIS model and the extrapolated -55 C file, each written from its own columns
IBIS_SAMPLES="cells/sample_ibis.toml cells/sample_ibis_cold.toml"
# The ICEM model: the generated networks and the ideal source de-embedded, then the GPIO's supply pair
# at tt and its bank of two pads, which takes one pad's VDDIO peak from the IBIS model's V-t decks
ICEM_GENERATED=cells/sample_icem_generated.toml
ICEM_SAMPLE=cells/sample_icem.toml
# A corner's plan holds its input pin capacitance deck, which runs on a worker of its own beside its arcs
ALLOWANCE_MIN=${ALLOWANCE_MIN:-17}
IBIS_ALLOWANCE_MIN=${IBIS_ALLOWANCE_MIN:-16}
# Workers of the cold process, which holds the OUT to PAD, enable and disable arcs; tt and ss hold the
# OUT to PAD and disable arcs on two each. Each corner runs its pin capacitance on one more worker
COLD_WORKERS=5
# The one corner whose library CI writes and signoff judges (signoff/pads.toml), and the pad library
# that the design of synth/ is mapped onto
SIGNED_CORNER=cold
SYNTH_LIB=$BUILD/lib/$SIGNED_CORNER/sky130_fd_io__top_gpiov2.lib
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

summary() {   # summary NAME FILE PREFIX STATUS: adds the counts of the line "PREFIX: N passed, M failed"
    local counts p f
    counts=$(grep -E "^$3: [0-9]+ passed, [0-9]+ failed" "$2" | tail -n 1)
    if [ -z "$counts" ]; then
        item "$1 (no summary line, exit $4)" 1
        return
    fi
    # The prefix may hold spaces ("kit points"), so the counts are read after it
    p=$(sed -E "s/^$3: ([0-9]+) passed, ([0-9]+) failed.*/\1/" <<<"$counts")
    f=$(sed -E "s/^$3: ([0-9]+) passed, ([0-9]+) failed.*/\2/" <<<"$counts")
    passed=$((passed + p)); failed=$((failed + f))
    [ "$f" -gt 0 ] && failures+=("$1: $f")
    [ "$4" -ne 0 ] && [ "$f" -eq 0 ] && item "$1 exit status" 1
}
elapsed() { echo "   $1 took $(( $(date +%s) - $2 )) s"; }

# The report accounts for the records of this run alone
rm -rf "$BUILD/runs" "$BUILD/report"

# EXTRACTION
stage "extraction of the kit's layout"
start=$(date +%s)
make --no-print-directory extract BUILD="$BUILD"
item "extract" $?
elapsed "extraction" "$start"

# UNIT TESTS
# Built now and run once the corners are characterised, beside signoff, which leaves processors idle,
# where during the characterisation they would slow the cold corner that sets the end of CI; several
# of them simulate on the extraction
stage "unit tests, built in the background and run after the characterisation"
unit_start=$(date +%s)
rm -f "$BUILD/characterised"
( TIMEFORMAT='unit tests: %R s wall, %U s user and %S s system CPU'; time (
    nice -n 5 cmake --build "$BUILD/cmake" --target ixems_tests -j 2 && \
    while [ ! -e "$BUILD/characterised" ]; do sleep 5; done && \
    IXEMS_BUILD="$(cd "$BUILD" && pwd)" nice -n 5 ctest --test-dir "$BUILD/cmake" --output-on-failure -j 2
) > "$BUILD/ctest.out" 2>&1 ) 2> "$BUILD/ctest.time" &
unit_pid=$!

# PLAN
stage "plan of the CI sample (allowance $ALLOWANCE_MIN min a corner, on $COLD_WORKERS workers at cold and two elsewhere)"
"$IXEMS" plan --sample "$SAMPLE" --allowance-minutes "$ALLOWANCE_MIN" --corner-workers "cold=$COLD_WORKERS"
item "plan within the CI allowance" $?
for sample in $IBIS_SAMPLES; do
    stage "plan of $sample (allowance $IBIS_ALLOWANCE_MIN min a column on two workers)"
    "$IXEMS" plan --sample "$sample" --ibis-allowance-minutes "$IBIS_ALLOWANCE_MIN"
    item "IBIS plan of $sample within its allowance" $?
done

# IBIS, BESIDE THE CHARACTERISATION AND SIGNOFF
# Nothing that signoff reads comes from the IBIS models. Their columns run as processes of two workers
# each from here on, at a lower priority than the corners and signoff, which set the end of CI; then
# one process a file writes it from the cache, and the playback runs one process a column
stage "IBIS models, one process a column, then the playback of every column, started in the background"
ibis_start=$(date +%s)
# bash's time keyword gives the CPU time of the IBIS processes and every ngspice run they waited for
( TIMEFORMAT='IBIS models: %R s wall, %U s user and %S s system CPU'; time (
    declare -A column_pid=()
    for sample in $IBIS_SAMPLES; do
        for corner in $("$IXEMS" corners --sample "$sample"); do
            nice -n 10 "$IXEMS" ibis --sample "$sample" --corner "$corner" > "$BUILD/ibis.$corner.out" 2>&1 &
            column_pid[$corner]=$!
        done
    done
    for corner in "${!column_pid[@]}"; do
        wait "${column_pid[$corner]}"
        echo "-- IBIS decks at $corner (exit $?)"
        cat "$BUILD/ibis.$corner.out"
    done
    # The GPIO's ICEM model sizes Rm from the V-t decks of the typ column, now in the cache
    ( TIMEFORMAT='ICEM of the GPIO: %R s wall, %U s user and %S s system CPU'; time (
        nice -n 10 "$IXEMS" icem --sample "$ICEM_SAMPLE" > "$BUILD/icem.out" 2>&1; echo "$?" > "$BUILD/icem.status"
    ) ) 2> "$BUILD/icem.time" &
    for sample in $IBIS_SAMPLES; do
        name=$(basename "$sample" .toml)
        nice -n 10 "$IXEMS" ibis --sample "$sample" > "$BUILD/$name.out" 2>&1
        echo "$?" > "$BUILD/$name.status"
        cat "$BUILD/$name.out"
    done
    # The playback reads the files just written, one process a column side by side; each column's
    # transistor reference is that column's sweeps, from the cache
    for sample in $IBIS_SAMPLES; do
        for corner in $("$IXEMS" corners --sample "$sample"); do
            ( nice -n 10 "$IXEMS" playback --sample "$sample" --corner "$corner" > "$BUILD/playback.$corner.out" 2>&1
              echo "$?" > "$BUILD/playback.$corner.status" ) &
        done
    done
    wait
    # signoff's faults copies must find every IBIS deck in the cache; signoff_times.py gives when they started
    echo "IBIS models and playback ended at $(date -u +%H:%M:%S) UTC"
) > "$BUILD/ibis.out" 2>&1 ) 2> "$BUILD/ibis.time" &
ibis_pid=$!

# ICEM, BESIDE THE CHARACTERISATION AND SIGNOFF
stage "ICEM model of $ICEM_GENERATED, started in the background"
icem_start=$(date +%s)
( TIMEFORMAT='ICEM generated networks: %R s wall, %U s user and %S s system CPU'; time (
    nice -n 10 "$IXEMS" icem --sample "$ICEM_GENERATED" > "$BUILD/icem_generated.out" 2>&1
    echo "$?" > "$BUILD/icem_generated.status"
) ) 2> "$BUILD/icem_generated.time" &
icem_pid=$!

# CHARACTERISE
# Each corner is an independent stage with its own pool of workers, run side by side. signoff reads the
# library of the signed corner alone, so that corner runs first in the processors' queue and signoff
# starts as soon as it is written; the others run at a lower priority and end beside signoff, before
# its faults check, whose copies take their decks from the cache
stage "characterise the CI sample, one process a corner"
start=$(date +%s)
corners=$("$IXEMS" corners --sample "$SAMPLE")
item "corners of the CI sample: $(echo $corners)" $?
echo " $(echo $corners) " | grep -q " $SIGNED_CORNER "
item "the signed corner $SIGNED_CORNER is one of them" $?
declare -A corner_pid=()
for corner in $corners; do
    workers=2
    priority=5
    [ "$corner" = "$SIGNED_CORNER" ] && workers=$COLD_WORKERS && priority=0
    ( TIMEFORMAT="characterise at $corner: %R s wall, %U s user and %S s system CPU"; time \
        nice -n "$priority" "$IXEMS" characterise --sample "$SAMPLE" --corner "$corner" --workers "$workers" \
            > "$BUILD/characterise.$corner.out" 2>&1
    ) 2> "$BUILD/characterise.$corner.time" &
    corner_pid[$corner]=$!
done
finish_corner() {   # finish_corner CORNER
    wait "${corner_pid[$1]}"
    local status=$?
    echo "-- characterise at $1 (exit $status)"
    cat "$BUILD/characterise.$1.out" "$BUILD/characterise.$1.time"
    item "characterise at $1" "$status"
}
finish_corner "$SIGNED_CORNER"
elapsed "characterise at $SIGNED_CORNER" "$start"

# SIGNOFF, BESIDE OUR OWN CHECKS
# The signed corner's library is written by now, and nothing after this rewrites it with other content
stage "signoff run signoff/pads.toml, started in the background"
signoff_start=$(date +%s)
# bash's time keyword gives the CPU time of signoff and every ngspice run it waited for
( TIMEFORMAT='signoff: %R s wall, %U s user and %S s system CPU'; time signoff run signoff/pads.toml > "$BUILD/signoff.out" 2>&1 ) 2> "$BUILD/signoff.time" &
signoff_pid=$!

stage "the other corners, beside signoff"
for corner in $corners; do
    [ "$corner" = "$SIGNED_CORNER" ] || finish_corner "$corner"
done
elapsed "characterise" "$start"
touch "$BUILD/characterised"

# The second run finds every deck in the cache and leaves every file as it was
stage "characterise again from the cache"
"$IXEMS" characterise --sample "$SAMPLE" > "$BUILD/characterise-again.out" 2>&1
status=$?
simulated=$(grep -E '^simulated [0-9]+ decks' "$BUILD/characterise-again.out" | awk '{print $2}')
echo "second run simulated ${simulated:-?} decks"
[ "$status" -eq 0 ] && [ "${simulated:-x}" = "0" ]
item "second run simulates nothing" $?

# Our checks yield the processor to signoff, whose longest run sets the end of CI; the direct run
# against the kit's own table goes beside them, on workers of its own. The checks also judge each
# library committed under results/ against the one written here, at the same unseen points
stage "own checks, and the kit point beside them"
start=$(date +%s)
( TIMEFORMAT='kit point: %R s wall, %U s user and %S s system CPU'; time (
    nice -n 10 "$IXEMS" kit-point --sample "$SAMPLE" > "$BUILD/kit_point.out" 2>&1; echo "$?" > "$BUILD/kit_point.status"
) ) 2> "$BUILD/kit_point.time" &
kit_point_pid=$!
( TIMEFORMAT='own checks: %R s wall, %U s user and %S s system CPU'; time (
    nice -n 10 "$IXEMS" check --sample "$SAMPLE" --committed results > "$BUILD/check.out" 2>&1; echo "$?" > "$BUILD/check.status"
) ) 2> "$BUILD/check.time"
cat "$BUILD/check.out" "$BUILD/check.time"
summary "own checks" "$BUILD/check.out" checks "$(cat "$BUILD/check.status" 2>/dev/null || echo 1)"
wait "$kit_point_pid"
cat "$BUILD/kit_point.time"
cat "$BUILD/kit_point.out"
summary "kit point" "$BUILD/kit_point.out" "kit points" "$(cat "$BUILD/kit_point.status" 2>/dev/null || echo 1)"
elapsed "own checks and the kit point" "$start"

# YOSYS AND OPENSTA
stage "gpio_loop mapped by Yosys onto $SYNTH_LIB and timed by OpenSTA"
start=$(date +%s)
nice -n 10 make --no-print-directory synth-map LIB="$SYNTH_LIB" BUILD="$BUILD"
item "Yosys maps every port of gpio_loop onto one sky130_fd_io__top_gpiov2" $?
tail -n 4 "$BUILD/synth/yosys.log"
nice -n 10 make --no-print-directory synth-sta LIB="$SYNTH_LIB" BUILD="$BUILD"
item "OpenSTA links and times the mapped gpio_loop with no warning in its log" $?
sed -n '/^== worst slack/,$p' "$BUILD/synth/sta.log"
elapsed "Yosys and OpenSTA" "$start"

stage "waiting for the IBIS models and their playback"
wait "$ibis_pid"
cat "$BUILD/ibis.out"
for sample in $IBIS_SAMPLES; do
    name=$(basename "$sample" .toml)
    summary "IBIS figures of $name" "$BUILD/$name.out" ibis "$(cat "$BUILD/$name.status" 2>/dev/null || echo 1)"
    for corner in $("$IXEMS" corners --sample "$sample"); do
        echo "-- IBIS playback at $corner"
        cat "$BUILD/playback.$corner.out"
        summary "IBIS playback at $corner" "$BUILD/playback.$corner.out" playback \
            "$(cat "$BUILD/playback.$corner.status" 2>/dev/null || echo 1)"
    done
done
elapsed "IBIS models and playback" "$ibis_start"
cat "$BUILD/ibis.time"
for file in sky130_fd_io__top_gpiov2 sky130_fd_io__top_gpiov2_cold; do
    "$BUILD/venv-ibis/bin/python" tests/ibis_parse.py "$BUILD/ibis/$file.ibs" --ixems "$IXEMS"
    item "second parser reads the written $file.ibs as we do" $?
done

stage "the ICEM model, whose GPIO part ran beside the IBIS playback"
wait "$icem_pid"
cat "$BUILD/icem_generated.out" "$BUILD/icem_generated.time"
summary "ICEM figures of $ICEM_GENERATED" "$BUILD/icem_generated.out" icem \
    "$(cat "$BUILD/icem_generated.status" 2>/dev/null || echo 1)"
cat "$BUILD/icem.out" "$BUILD/icem.time"
summary "ICEM figures of $ICEM_SAMPLE" "$BUILD/icem.out" icem "$(cat "$BUILD/icem.status" 2>/dev/null || echo 1)"
elapsed "ICEM, from its start" "$icem_start"

stage "unit tests"
wait "$unit_pid"
status=$?
tail -n 40 "$BUILD/ctest.out"
cat "$BUILD/ctest.time"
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
elapsed "unit tests" "$unit_start"

# REPORT
# Every figure file and record of runs is written by now; signoff writes none that the report reads
stage "the error histograms and the runs report"
start=$(date +%s)
"$IXEMS" report > "$BUILD/report.out" 2>&1
status=$?
cat "$BUILD/report.out"
item "report: a histogram of every source and a state for every planned point" "$status"
elapsed "the report" "$start"

stage "waiting for signoff"
wait "$signoff_pid"
status=$?
cat "$BUILD/signoff.out"
verdict=$(tail -n 1 "$BUILD/signoff.out")
case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) item "signoff: $verdict" 0 ;;
    *) item "signoff: ${verdict:-no verdict} (exit $status)" 1 ;;
esac
elapsed "signoff" "$signoff_start"
cat "$BUILD/signoff.time"
python3 tools/signoff_times.py "$BUILD/signoff/pads"
item "signoff's ngspice times read from its logs" $?

# PENDING
stage "signoff/pending"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no pending file)"; fi

echo
for f in "${failures[@]}"; do echo "failed: $f"; done
echo "$verdict"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
