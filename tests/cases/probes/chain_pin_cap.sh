#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# chain_pin_cap.sh  the CI chain's fourth stage with its real load and with
# a capacitor of the library's capacitance in its place (design review H1)
# ---------------------------------------------------------------------------
# After CI, `make sample` or `make release` (libraries, aged netlists and
# discovery under build/), this writes the CI chain's deck in a scratch
# build folder of its own, then runs it twice in ngspice: as written, and
# with u5 (INVx8) taken out and the net between u4 and u5 loaded by 1 fF
# plus the INVx8 A pin's greatest capacitance in the aged library instead. It prints u4's own delay
# (its arrival less u3's) for the falling chain input, in both runs.
set -euo pipefail
cd "$(dirname "$0")/../../.."
out=build/probes/chain_pin_cap
corner=aged_tt_0p50v_100c
library=build/lib/$corner/epoch_arcs_R_$corner.lib

fail() {
    echo "chain_pin_cap: $*" >&2
    exit 1
}

for tool in ngspice awk sed; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
[ -x build/cmake/epoch-arcs ] || fail "no build/cmake/epoch-arcs; run make setup"
[ -f "$library" ] || fail "no $library; run make sample"

# a build folder of its own, so that the chain deck is simulated and kept
rm -rf "$out"
mkdir -p "$out/build"
for folder in lib netlists discover netlist; do
    [ -d "build/$folder" ] || fail "no build/$folder"
    ln -s "$PWD/build/$folder" "$out/build/$folder"
done
build/cmake/epoch-arcs --build "$out/build" chain --reports "$out/reports" --run "chain_pin_cap probe" > "$out/chain.log" ||
    fail "epoch-arcs chain failed; see $out/chain.log"
deck=$(grep -l "chain.sp" "$out"/build/runs/worker-*/job.sp | head -1)
[ -n "$deck" ] || fail "no chain deck in $out/build/runs"
cp "$deck" "$out/as_written.sp"
cp "$(dirname "$deck")/.spiceinit" "$out/"

# INVx8's A pin: the greatest of its rise and fall capacitance, in fF
pin=$(awk '/cell \(INVx8_ASAP7_75t_R\)/ { cell = 1 } cell && /pin \(A\)/ { pin = 1 }
           pin && /^ *(rise|fall)_capacitance :/ { gsub(";", "", $3); if ($3 > most) most = $3 }
           pin && /direction : output/ { exit } END { print most }' "$library")
[ -n "$pin" ] || fail "no INVx8 A capacitance in $library"
load=$(awk -v pin="$pin" 'BEGIN { printf "%.6g", (1 + pin) * 1e-15 }')

# u5 out, the output's capacitor and every check and measure of y out
awk -v load="$load" '
    /^xu5 / || /^c_y / { next }
    /^c_n4 / { print "c_n4 n4 0 " load; next }
    /vmid_y|vend_y/ { skip = 3 }
    skip > 0 { skip--; next }
    /v\(y\)/ || /@delay y / { next }
    { print }' "$out/as_written.sp" > "$out/capacitor.sp"

delay_of() {
    (cd "$out" && ngspice -b "$1" 2> /dev/null) | awk -v want="$2" '$1 == "@delay" && $2 == want && $3 == "fall" { print $5 }'
}
for deck_name in as_written.sp capacitor.sp; do
    n3=$(delay_of "$deck_name" n3)
    n4=$(delay_of "$deck_name" n4)
    [ -n "$n3" ] && [ -n "$n4" ] || fail "$deck_name gave no arrival at n3 or n4"
    awk -v name="$deck_name" -v a="$n3" -v b="$n4" -v load="$load" \
        'BEGIN { printf "%-14s u4 NAND4xp25 A to Y fall, falling chain input: %.2f ps (arrival %.2f ps less %.2f ps)%s\n",
                 name, (b - a) * 1e12, b * 1e12, a * 1e12, name == "capacitor.sp" ? sprintf(", load %.6g fF", load * 1e15) : "" }'
done
