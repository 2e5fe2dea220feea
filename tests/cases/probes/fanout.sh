#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fanout.sh  fan-out trend: time step and loads as a capacitor
# ---------------------------------------------------------------------------
# After CI, `make sample` or `make release` (libraries, aged netlists and
# discovery under build/), this runs `epoch-arcs fanout` on the sample, or
# on the release when given `release`, in scratch build folders of its own
# with [fanout] max_step_ps at 2, 0.5 and 0.2 ps and prints each run's
# changes, then the greatest difference of a change from the 0.2 ps run's. The 0.5 ps run goes through one
# worker, so its last deck is the aged fan-out of 2 at aged_tt_0p50v_100c
# in the set's last flavour. That deck is run again with its two loads
# taken out and the driver's output loaded by twice the aged library's
# INVx8 A rise_capacitance, and the driver's rise delay is printed from
# both runs beside the library's.
set -euo pipefail
cd "$(dirname "$0")/../../.."
set_flag=()
case "${1:-}" in
    "") ;;
    release) set_flag=(--release) ;;
    *) echo "usage: $0 [release]" >&2; exit 2 ;;
esac
out=build/probes/fanout
corner=aged_tt_0p50v_100c

fail() {
    echo "fanout probe: $*" >&2
    exit 1
}

for tool in ngspice awk sed; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
[ -x build/cmake/epoch-arcs ] || fail "no build/cmake/epoch-arcs; run make setup"
[ -d "build/lib/$corner" ] || fail "no build/lib/$corner; run make sample"

rm -rf "$out"
mkdir -p "$out"

# one scratch build a step, the written files linked in
for step in 2 0.5 0.2; do
    build_folder="$out/step_$step/build"
    mkdir -p "$build_folder"
    for folder in lib netlists discover netlist; do
        [ -d "build/$folder" ] || fail "no build/$folder"
        ln -s "$PWD/build/$folder" "$build_folder/$folder"
    done
    edits=(-e "s/^max_step_ps .*/max_step_ps     = $step/")
    if [ "$step" = 0.5 ]; then edits+=(-e "s/^workers .*/workers        = 1/"); fi
    sed "${edits[@]}" config/asap7.toml > "$out/step_$step/asap7.toml"
    grep -q "^max_step_ps     = $step\$" "$out/step_$step/asap7.toml" || fail "no max_step_ps in config/asap7.toml"
    build/cmake/epoch-arcs --config "$out/step_$step/asap7.toml" --build "$build_folder" fanout "${set_flag[@]}" \
        --output "$out/step_$step/fanout.md" --run "fanout probe, $step ps" > "$out/step_$step/fanout.log" ||
        fail "epoch-arcs fanout at $step ps failed; see $out/step_$step/fanout.log"
    grep '^fanout ' "$out/step_$step/fanout.log" | sed "s/^/$step ps: /"
done

# each change against the 0.2 ps run's, the greatest difference by step
changes() {
    awk -F'|' '/^## / { section = substr($0, 4); sub(/ \(.*/, "", section) }
        /^\| [0-9]+ \| (rise|fall) / { gsub(/[ %+]/, "", $8); gsub(/ /, "", $2); gsub(/ /, "", $3)
                                       printf "%s, fan-out %s %s\t%s\n", section, $2, $3, $8 }' "$1"
}
for step in 2 0.5; do
    paste <(changes "$out/step_$step/fanout.md") <(changes "$out/step_0.2/fanout.md") |
        awk -F'\t' -v step="$step" '$1 != $3 { print "the runs hold other rows: " $1 " and " $3; exit 1 }
            { d = $2 - $4; if (d < 0) d = -d; if (d > most) { most = d; at = $1 } }
            END { printf "%s ps against 0.2 ps: a change moves by up to %.2f%% (%s)\n", step, most, at }' ||
        fail "the $step ps and 0.2 ps reports do not match row by row"
done

deck="$out/step_0.5/build/runs/worker-1/job.sp"
grep -q "^xload2 " "$deck" && ! grep -q "^xload3 " "$deck" || fail "the last deck is not a fan-out of 2"
grep -q "VAGE_" "$deck" || fail "the last deck is not aged"
flavour=$(sed -n 's/^xdriver .* INVx8_ASAP7_75t_\([A-Z]*\)$/\1/p' "$deck")
[ -n "$flavour" ] || fail "no INVx8 driver in the last deck"
library=build/lib/$corner/epoch_arcs_${flavour}_$corner.lib
[ -f "$library" ] || fail "no $library"
cp "$deck" "$out/as_written.sp"
cp "$(dirname "$deck")/.spiceinit" "$out/"

# twice the aged library's INVx8 A rise_capacitance, in farads
pin=$(awk -v cell_name="INVx8_ASAP7_75t_$flavour" '$1 == "cell" && $2 == "(" cell_name ")" { cell = 1 } cell && /pin \(A\)/ { pin = 1 }
           pin && /^ *rise_capacitance :/ { gsub(";", "", $3); print $3; exit }' "$library")
[ -n "$pin" ] || fail "no INVx8 A rise_capacitance in $library"
load=$(awk -v pin="$pin" 'BEGIN { printf "%.6g", 2 * pin * 1e-15 }')

# the loads and their checks out, a capacitor on the driver's output
awk -v load="$load" '
    /^xload/ { next }
    /vmid_y_load|vend_y_load/ { skip = 3 }
    skip > 0 { skip--; next }
    /^\* loads/ { print; print "cload y 0 " load; next }
    { print }' "$out/as_written.sp" > "$out/capacitor.sp"

for deck_name in as_written.sp capacitor.sp; do
    rise=$( (cd "$out" && ngspice -b "$deck_name" 2> /dev/null) | awk '$1 == "@delay" && $2 == "Y" && $4 == "rise" { print $5 }')
    [ -n "$rise" ] || fail "$deck_name gave no rise delay"
    awk -v name="$deck_name" -v rise="$rise" -v load="$load" \
        'BEGIN { printf "%-14s INVx8_'"$flavour"' fan-out 2 at '"$corner"', output rise: %.3f ps%s\n",
                 name, rise * 1e12, name == "capacitor.sp" ? sprintf(", load %.6g fF", load * 1e15) : "" }'
done
awk -F'|' -v section="## $flavour at 0.50 V" 'index($0, section) == 1 { found = 1 }
    found && /^\| 2 \| rise / { printf "library lookup, aged, fan-out 2 rise: %.2f ps\n", $10; exit }' "$out/step_0.5/fanout.md"
