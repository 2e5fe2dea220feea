#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# step_share.sh  step rule shares against the halving rule
# ---------------------------------------------------------------------------
# First finds where each supply's slew index ends for AOI211xp5 A1 to Y at
# its heaviest load, then runs NAND2xp5 A to Y at 5 ps, 452.5 ps and that
# last slew, 0.36 and 23.04 fF, at each candidate share of the step rule and
# at half of the rule (share, floor and ceiling halved), at 0.50 V (TT,
# 100 C), 0.63 V (SS, 100 C), 0.70 V (TT, 25 C) and 0.77 V (FF, 0 C).
# Writes under build/probes/step_share. Needs the epoch-arcs build (make
# setup); runs two ngspice workers, so pin it with taskset.
set -euo pipefail
cd "$(dirname "$0")/../../.."
out=build/probes/step_share

fail() {
    echo "step_share: $*" >&2
    exit 1
}

for tool in ngspice c++ cmake awk; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
[ -f build/cmake/CMakeCache.txt ] || fail "no build/cmake; run make setup"
cmake --build build/cmake -j2 --target epoch > /dev/null || fail "the epoch library does not build"
mkdir -p "$out"
c++ -std=c++17 -O1 -Isrc tests/cases/probes/step_share.cpp build/cmake/libepoch.a \
    -ltomlplusplus -lssl -lcrypto -lz -lpthread -o "$out/step_share" || fail "the probe's helper does not build"

# each supply's last slew, in the helper's order of supplies
"$out/step_share" reach "$out" | tee "$out/reach.txt" || fail "the reach runs failed"
mapfile -t last < <(awk '/index ends at/ { sub(/.*index ends at /, ""); sub(/ ps$/, ""); print }' "$out/reach.txt")
[ "${#last[@]}" -eq 4 ] || fail "not every supply's index ends within the rows run"

echo
"$out/step_share" shares "$out" "${last[@]}" | tee "$out/shares.txt" || fail "the share runs failed"
