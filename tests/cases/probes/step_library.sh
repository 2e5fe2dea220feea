#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# step_library.sh  one whole library at the step rule and at half of it
# ---------------------------------------------------------------------------
# Characterises every library cell of R at fresh_tt_0p50v_100c twice, in
# scratch build folders with empty caches: at the step rule of
# config/asap7.toml, and with its share, floor and ceiling halved. Then
# counts the delays and slews that moved by more than 0.2% or 0.1 ps, with
# the worst of each. Writes under build/probes/step_library. Needs the
# epoch-arcs build (make setup); runs two ngspice workers, so pin it with
# taskset.
set -euo pipefail
cd "$(dirname "$0")/../../.."
out=build/probes/step_library
corner=fresh_tt_0p50v_100c

fail() {
    echo "step_library: $*" >&2
    exit 1
}

for tool in ngspice c++ cmake awk sed; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
[ -x build/cmake/epoch-arcs ] || fail "no build/cmake/epoch-arcs; run make setup"
cmake --build build/cmake -j2 --target epoch > /dev/null || fail "the epoch library does not build"
rm -rf "$out"
mkdir -p "$out"
c++ -std=c++17 -O1 -Isrc tests/cases/probes/step_library.cpp build/cmake/libepoch.a \
    -ltomlplusplus -lssl -lcrypto -lz -lpthread -o "$out/step_library" || fail "the probe's helper does not build"

# the library cells: every configured cell but the candidates
cells=$(awk '/^\[cells\]/ { c = 1 } c && /^names/ { gsub(/[\[\]",]/, " "); for (k = 3; k <= NF; k++) print $k; exit }' config/asap7.toml)
kept=$(awk '/^\[candidates\]/ { c = 1 } c && /^cells/ { gsub(/[\[\]",]/, " "); for (k = 3; k <= NF; k++) print $k; exit }' config/asap7.toml)
library=$(comm -23 <(sort <<< "$cells") <(sort <<< "$kept") | tr '\n' ' ')
[ -n "$library" ] || fail "no library cells in config/asap7.toml"

for run in rule half; do
    mkdir -p "$out/$run/build"
    if [ "$run" = half ]; then
        share=$(awk '/^step_share / { print $3 / 2 }' config/asap7.toml)
        floor=$(awk '/^step_floor_ps / { print $3 / 2 }' config/asap7.toml)
        ceiling=$(awk '/^step_ceiling_ps / { print $3 / 2 }' config/asap7.toml)
        [ -n "$share" ] && [ -n "$floor" ] && [ -n "$ceiling" ] || fail "no step rule in config/asap7.toml"
        sed -e "s/^step_share .*/step_share = $share/" -e "s/^step_floor_ps .*/step_floor_ps = $floor/" \
            -e "s/^step_ceiling_ps .*/step_ceiling_ps = $ceiling/" config/asap7.toml > "$out/$run/asap7.toml"
    else
        cp config/asap7.toml "$out/$run/asap7.toml"
    fi
    # shellcheck disable=SC2086
    build/cmake/epoch-arcs --config "$out/$run/asap7.toml" --build "$out/$run/build" discover $library --flavour R > "$out/$run/discover.log" ||
        fail "discovery failed; see $out/$run/discover.log"
    # shellcheck disable=SC2086
    build/cmake/epoch-arcs --config "$out/$run/asap7.toml" --build "$out/$run/build" characterise --flavour R --corner "$corner" \
        --cells $library > "$out/$run/characterise.log" || fail "the $run run failed; see $out/$run/characterise.log"
    grep "^characterise R" "$out/$run/characterise.log" | sed "s/^/$run: /"
done

"$out/step_library" compare "$out/rule/build/tables/$corner" "$out/half/build/tables/$corner" || fail "the tables do not compare"
