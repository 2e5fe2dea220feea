#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# one_process_per_point.sh  the project's decks against one ngspice a point
# ---------------------------------------------------------------------------
# NAND4xp25 A to Y with B=1 C=1 D=1 at fresh_tt_0p50v_100c, on the release's
# grid there. Needs the epoch-arcs build (make setup) and /usr/bin/time.
set -euo pipefail
cd "$(dirname "$0")/../../.."
out=build/probes/one_process_per_point
helper=$out/one_process_per_point

fail() {
    echo "one_process_per_point: $*" >&2
    exit 1
}

# tools and build
for tool in ngspice stdbuf c++ cmake date awk xargs; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
[ -x /usr/bin/time ] || fail "/usr/bin/time is not installed"
[ -f build/cmake/CMakeCache.txt ] || fail "no build/cmake; run make setup"
cmake --build build/cmake -j2 --target epoch > /dev/null || fail "the epoch library does not build"
mkdir -p "$out"
c++ -std=c++17 -O1 -Isrc tests/cases/probes/one_process_per_point.cpp build/cmake/libepoch.a \
    -ltomlplusplus -lssl -lcrypto -lz -lpthread -o "$helper" || fail "the probe's helper does not build"
"$helper" check > /dev/null || fail "the helper's self-check fails"
launch=$("$helper" launch) || fail "no ngspice launch"
rm -rf "$out/project" "$out/sizing" "$out/per_point" "$out/project.table" "$out/project.totals"

seconds_since() {
    awk -v a="$1" -v b="$(date +%s.%N)" 'BEGIN { printf "%.3f", b - a }'
}

# Each run is timed by /usr/bin/time into NAME.time with its exit status, so
# that a failed or crashed ngspice is read as one and never stops the others.
run_one() {
    local folder=$1 name=$2
    cd "$folder" || exit 255
    SPICE_USERINIT_DIR=. OMP_NUM_THREADS=1 /usr/bin/time -f '%x %e %U %S' -o "$name.time" \
        $launch "$name.sp" > "$name.log" 2>&1 || true
}
export -f run_one
export launch

run_all() {
    local folder=$1
    [ -s "$folder/runs.txt" ] || fail "no runs in $folder"
    xargs -P 2 -I '{}' bash -c 'run_one "$0" "$1"' "$PWD/$folder" '{}' < "$folder/runs.txt" || fail "a run in $folder could not start"
}

# The project's side runs first and the other second, once each, always in
# that order. The project's decks go through its pool with an empty cache.
start=$(date +%s.%N)
"$helper" project "$out" > "$out/project.log" 2>&1 || fail "the project's run failed; see $out/project.log"
project_wall=$(seconds_since "$start")

# the fixed window, from the heaviest load at the first and last slew (not timed)
"$helper" sizing "$out" || fail "no sizing decks"
run_all "$out/sizing"
window=$("$helper" window "$out") || fail "no window from the sizing runs"

# one process a point and edge, two at a time
"$helper" decks "$out" "$window" || fail "no decks for one process a point"
start=$(date +%s.%N)
run_all "$out/per_point"
per_point_wall=$(seconds_since "$start")

# results
"$helper" compare "$out" "$project_wall" "$per_point_wall" || fail "the one-process runs do not read or disagree with the project's"
