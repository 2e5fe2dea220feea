#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# window_saving.sh  per-point windows against one window per table
# ---------------------------------------------------------------------------
# NAND4xp25 A to Y, B=1 C=1 D=1, at 0.50 V and 100 C over the kit's 7 x 7
# grid. Writes under build/probes/window_saving. Needs the epoch-arcs build
# (make setup). Each run's simulated time includes its learning run of the
# first point, which is also shown on its own. Exits 1 when a delay of the
# one-window run is more than 0.2% or 0.1 ps off the per-point run.
set -euo pipefail
cd "$(dirname "$0")/../../.."
out=build/probes/window_saving

fail() {
    echo "window_saving: $*" >&2
    exit 1
}

# tools and build
for tool in ngspice c++ cmake awk date; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
[ -f build/cmake/CMakeCache.txt ] || fail "no build/cmake; run make setup"
cmake --build build/cmake -j2 --target epoch > /dev/null || fail "the epoch library does not build"
mkdir -p "$out"
c++ -std=c++17 -O1 -Isrc tests/cases/probes/window_saving_deck.cpp build/cmake/libepoch.a \
    -ltomlplusplus -lssl -lcrypto -lz -lpthread -o "$out/window_saving_deck" || fail "the deck writer does not build"
printf '* epoch-arcs worker start-up\nosdi %s\nset num_threads=1\nset noaskquit\n' \
    "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$out/.spiceinit"

# per-point deck, as the project writes it
"$out/window_saving_deck" . deck > "$out/per_point.sp" || fail "no deck"

# deck figures the window estimate starts from
deck_figure() {
    local value
    value=$(sed -n "$1" "$out/per_point.sp")
    [ -n "$value" ] || fail "no $2 in the deck"
    echo "$value"
}
ramp_per_slew=$(deck_figure 's/^ *let t2 = 10e-12 + \$slew \* \([0-9.eE+-]*\) + \$w1$/\1/p' "ramp per slew")
guess=$(deck_figure 's/^set d1 = \([0-9.eE+-]*\)$/\1/p' "first guess")
first_slew=$(deck_figure 's/^set slews = ( \([0-9.eE+-]*\) .*/\1/p' "first slew")
first_load=$(deck_figure 's/^set loads = ( \([0-9.eE+-]*\) .*/\1/p' "first load")

# one ngspice run, read by the project's own reader; sets wall
run_deck() {
    local name=$1 start end status=0
    start=$(date +%s.%N)
    (cd "$out" && SPICE_USERINIT_DIR=. OMP_NUM_THREADS=1 ngspice -b "$name.sp" > "$name.log" 2>&1) || status=$?
    end=$(date +%s.%N)
    [ "$status" -eq 0 ] || fail "ngspice exited with status $status on $name.sp; see $out/$name.log"
    "$out/window_saving_deck" . check "$out/$name.log" > /dev/null || fail "$name.log does not read"
    wall=$(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.2f", b - a }')
}

# shared awk: strict numbers
numbers='
function bad(what) { printf "window_saving: unparsed %s in %s: %s\n", what, FILENAME, $0 > "/dev/stderr"; failed = 1; exit 3 }
function num(field, what) { if ($field !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) bad(what); return $field + 0 }
function abs(x) { return x < 0 ? -x : x }
$1 == "@run" && NF != 5 { bad("@run line") }
$1 == "@point" && NF != 11 { bad("@point line") }
$1 == "@learn" && NF != 11 { bad("@learn line") }
$1 == "@windows" && NF != 6 { bad("@windows line") }
$1 ~ /^@/ && $1 !~ /^@(run|step|learn|point|windows|retry|done)$/ { bad("tag") }
'

# simulated time (all of it and the learning run's), points and retries of one log
summary() {
    awk "$numbers"'
        $1 == "@run" { stop = num(5, "stop time"); total += stop; if (!learned) learning += stop }
        $1 == "@learn" { if (learned++) bad("second @learn line"); retries += num(11, "tries") - 1 }
        $1 == "@point" { if (!learned) bad("@point before @learn"); points++; retries += num(11, "tries") - 1 }
        END {
            if (failed) exit 3
            if (!learned) { printf "window_saving: no @learn line in %s\n", FILENAME > "/dev/stderr"; exit 3 }
            printf "%.3f %.3f %d %d\n", total * 1e9, learning * 1e9, points, retries
        }
    ' "$out/$1.log"
}

run_deck per_point
per_point_wall=$wall
stats=$(summary per_point) || fail "per_point.log does not read"
read -r per_point_ns per_point_learning_ns per_point_points per_point_retries <<< "$stats"

# Windows each point settled with. The deck echoes only the stop time, so the
# split between w1 and w2 is rebuilt with the deck's own estimate from the
# points before, and every first try must then land on its echoed stop time.
# The learning run starts from the first guess and its doublings end with it
# (wscale back to 1), and the first point is then measured from what it learnt.
settled=$(awk -v rps="$ramp_per_slew" -v guess="$guess" -v first_slew="$first_slew" -v first_load="$first_load" "$numbers"'
    function rebuild(run, slew, load, row_start,    add, grow, e1, e2, f1, f2, base, scale) {
        if (!(run in first)) bad(run " without a first try")
        if (row_start) {
            add = (slew - last_slew) * rps
            e1 = rd1 + add; e2 = rd2 + add; f1 = rs1; f2 = rs2
        } else {
            grow = load / last_load
            e1 = d1 * grow; e2 = d2 * grow; f1 = s1 * grow; f2 = s2 * grow
        }
        e1w = (1.3 * (abs(e1) + 2 * f1) + 5e-12) * wscale
        e2w = (1.3 * (abs(e2) + 2 * f2) + 5e-12) * wscale
        base = 10e-12 + 2 * slew * rps
        if (abs(first[run] - base - e1w - e2w) > 1e-4 * first[run]) {
            printf "window_saving: %s: rebuilt stop time %.6g s against %.6g s echoed\n", run, base + e1w + e2w, first[run] > "/dev/stderr"
            failed = 1; exit 1
        }
        scale = (last[run] - base) / (e1w + e2w)
        doublings = int(log(scale) / log(2) + 0.5)
        if (doublings < 0 || abs(scale - 2 ^ doublings) > 1e-4 * scale) bad("last stop time, not the estimate doubled")
        e1w *= 2 ^ doublings
        e2w *= 2 ^ doublings
        return doublings
    }
    function learnt() { d1 = num(7, "first delay"); s1 = num(8, "first slew"); d2 = num(9, "second delay"); s2 = num(10, "second slew") }
    BEGIN { d1 = s1 = d2 = s2 = rd1 = rs1 = rd2 = rs2 = guess; last_slew = first_slew; last_load = first_load; wscale = 1 }
    $1 == "@run" {
        key = num(2, "slew index") " " num(3, "load index")
        if (!learned && key != "0 0") bad("@run of another point before @learn")
        run = (learned ? "point " : "learning run ") key
        if (num(4, "tries") == 1) first[run] = num(5, "stop time")
        last[run] = num(5, "stop time")
    }
    $1 == "@learn" {
        if (learned || num(2, "slew index") != 0 || num(3, "load index") != 0) bad("@learn, not the first point once")
        slew = num(4, "slew"); load = num(5, "load")
        if (abs(slew - first_slew) > 1e-6 * first_slew || abs(load - first_load) > 1e-6 * first_load) bad("@learn slew or load")
        rebuild("learning run 0 0", slew, load, 1)
        learn_w1 = e1w; learn_w2 = e2w; learn_tries = num(11, "tries")
        learnt()
        rd1 = d1; rs1 = s1; rd2 = d2; rs2 = s2
        learned = 1
    }
    $1 == "@point" {
        if (!learned) bad("@point before @learn")
        key = num(2, "slew index") " " num(3, "load index")
        if (("point " key) in measured) bad("point measured twice")
        measured["point " key] = 1
        slew = num(4, "slew"); load = num(5, "load")
        wscale *= 2 ^ rebuild("point " key, slew, load, num(3, "load index") == 0)
        if (key == "0 0") { first_w1 = e1w; first_w2 = e2w; first_tries = num(11, "tries") }
        if (e1w > w1) w1 = e1w
        if (e2w > w2) w2 = e2w
        learnt()
        if (num(3, "load index") == 0) { rd1 = d1; rs1 = s1; rd2 = d2; rs2 = s2; last_slew = slew }
        last_load = load
        points++
    }
    END {
        if (failed) exit 3
        if (!learned || points != 49) { printf "window_saving: %d learning runs and %d points rebuilt, not 1 and 49\n", learned, points > "/dev/stderr"; exit 3 }
        printf "%.6e %.6e %.6e %.6e %d %.6e %.6e %d\n", w1, w2, learn_w1, learn_w2, learn_tries, first_w1, first_w2, first_tries
    }
' "$out/per_point.log") || fail "the settled windows do not rebuild"
read -r w1 w2 learn_w1 learn_w2 learn_tries first_w1 first_w2 first_tries <<< "$settled"

# One window for the table, the greatest of each, echoed on every try. The
# learning run takes it too, since it shares the estimate lines.
awk -v w1="$w1" -v w2="$w2" '
    function indent() { match($0, /^ */); return substr($0, 1, RLENGTH) }
    /^ *let w1 = \(1\.3 \* / { print indent() "let w1 = " w1; n1++; next }
    /^ *let w2 = \(1\.3 \* / { print indent() "let w2 = " w2; n2++; next }
    /^ *echo "@run \$i \$j \$tries \$tstop"$/ { print; print indent() "echo \"@windows $i $j $tries $w1 $w2\""; n3++; next }
    { print }
    END { if (n1 != 1 || n2 != 1 || n3 != 1) exit 1 }
' "$out/per_point.sp" > "$out/one_window.sp" || fail "the window lines of the deck are not where they were"

run_deck one_window
one_window_wall=$wall
stats=$(summary one_window) || fail "one_window.log does not read"
read -r one_window_ns one_window_learning_ns one_window_points one_window_retries <<< "$stats"

# the variant ran the fixed windows, and its delays match within 0.2% or 0.1 ps
status=0
agreement=$(awk -v w1="$w1" -v w2="$w2" "$numbers"'
    FNR == NR && $1 == "@point" { ref[$2 " " $3] = $7 " " $9; next }
    FNR == NR { next }
    $1 == "@learn" { learned++ }
    $1 == "@windows" && num(4, "tries") == 1 {
        if (abs(num(5, "w1") - w1) > 1e-5 * w1 || abs(num(6, "w2") - w2) > 1e-5 * w2) bad("window, not the fixed one")
        if (learned) windows++
        else learning_windows++
    }
    $1 == "@point" {
        key = $2 " " $3
        if (!(key in ref)) bad("point missing from the per-point run")
        split(ref[key], r, " ")
        for (k = 1; k <= 2; k++) {
            a = num(k == 1 ? 7 : 9, "delay"); b = r[k] + 0
            allowed = abs(b) * 0.002 > 0.1e-12 ? abs(b) * 0.002 : 0.1e-12
            if (abs(a - b) / allowed > worst) { worst = abs(a - b) / allowed; where = key; delta = a - b }
            compared++
        }
    }
    END {
        if (failed) exit 3
        if (learned != 1 || learning_windows != 1 || windows != 49 || compared != 98) {
            printf "window_saving: %d learning runs, %d and %d fixed windows, %d delays compared, not 1, 1 and 49, 98\n", learned, learning_windows, windows, compared > "/dev/stderr"
            exit 3
        }
        printf "%d delays, largest change %.4f ps at point %s, %.1f%% of the allowed change\n", compared, delta * 1e12, where, 100 * worst
        if (worst > 1) exit 2
    }
' "$out/per_point.log" "$out/one_window.log") || status=$?
[ "$status" -eq 0 ] || [ "$status" -eq 2 ] || fail "the one-window log does not read"
in_ps() { awk -v w="$1" 'BEGIN { printf "%.1f", w * 1e12 }'; }
echo "first point: learning windows w1 $(in_ps "$learn_w1") ps, w2 $(in_ps "$learn_w2") ps in $learn_tries tries;" \
    "measured windows w1 $(in_ps "$first_w1") ps, w2 $(in_ps "$first_w2") ps in $first_tries tries"
echo "fixed windows: w1 $(in_ps "$w1") ps, w2 $(in_ps "$w2") ps"
echo "delays: $agreement"

# results
echo
awk -v pn="$per_point_ns" -v pl="$per_point_learning_ns" -v pw="$per_point_wall" -v pp="$per_point_points" -v pretries="$per_point_retries" \
    -v on="$one_window_ns" -v ol="$one_window_learning_ns" -v ow="$one_window_wall" -v op="$one_window_points" -v oretries="$one_window_retries" 'BEGIN {
    printf "%-12s %14s %12s %12s %7s %8s\n", "windows", "simulated ns", "learning ns", "ngspice s", "points", "retries"
    printf "%-12s %14.1f %12.2f %12.2f %7d %8d\n", "per point", pn, pl, pw, pp, pretries
    printf "%-12s %14.1f %12.2f %12.2f %7d %8d\n", "one a table", on, ol, ow, op, oretries
    printf "%-12s %13.1f%% %12s %11.1f%%\n", "saving", 100 * (1 - pn / on), "", 100 * (1 - pw / ow)
}'
[ "$status" -eq 0 ] || fail "the one-window delays disagree with the per-point delays"
