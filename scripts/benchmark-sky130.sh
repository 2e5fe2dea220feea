#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# benchmark-sky130.sh  one sky130 table deck against one ngspice a point
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

usage() {
    cat << 'EOF'
usage: scripts/benchmark-sky130.sh [--cell C] [--arc A->Y] [--corner K] [--core N]
                                   [--check I,J] [--output FOLDER] [--side table|points|load] [--reuse]

Writes the decks of the first state of one arc (epoch-arcs benchmark-decks),
runs the table deck once and each point deck after it, one ngspice process
at a time, then the point deck of the first point with its control section
cut (load.sp). Prints each side's wall time and their ratio. --side runs one
side alone and --reuse keeps the decks already written. Exits 1 on a failed
run, a missing @done or point, or a delay at the check point more than 0.1%
off the table's.
EOF
}

cell=sky130_fd_sc_hd__nand2_1
arc='A->Y'
corner=ref_tt_1p80v_25c
core=
check=3,3
out=build/benchmark
side=all
reuse=0
while (($#)); do
    case $1 in
        --cell) cell=$2; shift 2 ;;
        --arc) arc=$2; shift 2 ;;
        --corner) corner=$2; shift 2 ;;
        --core) core=$2; shift 2 ;;
        --check) check=$2; shift 2 ;;
        --output) out=$2; shift 2 ;;
        --side) side=$2; shift 2 ;;
        --reuse) reuse=1; shift ;;
        -h | --help) usage; exit 0 ;;
        *) usage >&2; exit 2 ;;
    esac
done

fail() {
    echo "benchmark-sky130: $*" >&2
    exit 1
}

case $side in all | table | points | load) ;; *) fail "--side is table, points or load, not '$side'" ;; esac
[[ $check =~ ^[0-9]+,[0-9]+$ ]] || fail "--check is SLEW_INDEX,LOAD_INDEX, not '$check'"
check_file=point-${check%,*}-${check#*,}.sp

# tools and build
for tool in ngspice stdbuf awk date; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
pin=()
if [ -n "$core" ]; then
    command -v taskset > /dev/null || fail "taskset is not on the PATH"
    pin=(taskset -c "$core")
fi
decks=$out/decks

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# the characterised table gives the index; the cache holds it after the first run
if ((!reuse)); then
    epoch=build/cmake/epoch-arcs
    [ -x "$epoch" ] || fail "no $epoch; run scripts/setup.sh"
    mkdir -p "$out"
    "$epoch" --config config/sky130.toml characterise --corner "$corner" --cells "$cell" > "$out/characterise.log" 2>&1 ||
        fail "characterise failed; see $out/characterise.log"
    rm -rf "$decks"
    "$epoch" --config config/sky130.toml benchmark-decks --cell "$cell" --arc "$arc" --corner "$corner" --output "$decks" ||
        fail "no decks"
fi
[ -s "$decks/decks.txt" ] || fail "no $decks/decks.txt"
[ -s "$decks/.spiceinit" ] || fail "no $decks/.spiceinit"

# deck index: file, points, slew index, load index, slew, load
declare -A points_of slew_of load_of
point_files=()
while read -r file points slew_index load_index slew load; do
    [[ $file == \#* ]] && continue
    [[ $points =~ ^[0-9]+$ ]] || fail "garbled line in decks.txt: $file $points"
    points_of[$file]=$points
    slew_of[$file]=$slew
    load_of[$file]=$load
    [[ $file == point-* ]] && point_files+=("$file")
done < "$decks/decks.txt"
[ -n "${points_of[table.sp]:-}" ] || fail "decks.txt names no table deck"
[ -n "${points_of[load.sp]:-}" ] || fail "decks.txt names no load deck"
((${#point_files[@]} == points_of[table.sp])) || fail "${#point_files[@]} point decks for a table of ${points_of[table.sp]} points"
[ -n "${points_of[$check_file]:-}" ] || fail "no point deck $check_file to check"

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
# one ngspice process as the pool starts it; records status and wall time
declare -A status_of wall_of
run_deck() {
    local file=$1 start end status=0
    start=$(date +%s.%N)
    (cd "$decks" && SPICE_USERINIT_DIR=. OMP_NUM_THREADS=1 "${pin[@]}" stdbuf -oL ngspice -b "$file" > "${file%.sp}.log" 2>&1) ||
        status=$?
    end=$(date +%s.%N)
    status_of[$file]=$status
    wall_of[$file]=$(awk -v a="$start" -v b="$end" 'BEGIN { printf "%.3f", b - a }')
}

side_wall() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f", b - a }'
}

run_files=()
if [[ $side == all || $side == table ]]; then
    start=$(date +%s.%N)
    run_deck table.sp
    table_wall=$(side_wall "$start" "$(date +%s.%N)")
    run_files+=(table.sp)
fi
if [[ $side == all || $side == points ]]; then
    start=$(date +%s.%N)
    for file in "${point_files[@]}"; do run_deck "$file"; done
    points_wall=$(side_wall "$start" "$(date +%s.%N)")
    run_files+=("${point_files[@]}")
fi
if [[ $side == all || $side == load ]]; then
    run_deck load.sp
    run_files+=(load.sp)
fi

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
# every run exits 0, ends with @done and gives each of its points once at its
# own slew and load; prints "slew_index load_index first_delay second_delay"
points_read='
function bad(what) { printf "benchmark-sky130: %s: %s\n", FILENAME, what > "/dev/stderr"; failed = 1; exit 1 }
function num(field, what) { if ($field !~ /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$/) bad("unparsed " what ": " $0); return $field + 0 }
function near(a, b) { return (a - b <= 1e-6 * b) && (b - a <= 1e-6 * b) }
$1 == "@done" { done = 1 }
$1 == "@point" {
    if (NF != 11) bad("garbled @point line: " $0)
    i = num(2, "slew index"); j = num(3, "load index")
    if ((i, j) in seen) bad("point " i " " j " measured twice")
    seen[i, j] = 1
    count++
    if (single && (i != 0 || j != 0)) bad("a point deck gave point " i " " j)
    if (single && (!near(num(4, "slew"), slew) || !near(num(5, "load"), load))) bad("ran another slew or load: " $0)
    printf "%d %d %.9g %.9g\n", i, j, num(7, "first delay"), num(9, "second delay")
}
END {
    if (failed) exit 1
    if (!done) bad("no @done line")
    if (count != expected) bad(count " points, not " expected)
}
'

declare -A table_delay point_delay
for file in "${run_files[@]}"; do
    log=$decks/${file%.sp}.log
    ((status_of[$file] == 0)) || fail "ngspice exited with status ${status_of[$file]} on $file; see $log"
    single=0
    [[ $file == point-* ]] && single=1
    readings=$(awk -v expected="${points_of[$file]}" -v single="$single" -v slew="${slew_of[$file]}" -v load="${load_of[$file]}" \
        "$points_read" "$log") || fail "$file did not run through; see $log"
    while read -r i j first second; do
        [ -n "${i:-}" ] || continue
        if [[ $file == table.sp ]]; then
            table_delay[$i,$j]="$first $second"
        else
            point_delay[${file#point-}]="$first $second"
        fi
    done <<< "$readings"
done

# each point deck's delays against the table's at the same point
if [[ $side == all ]]; then
    comparison=$(
        for file in "${point_files[@]}"; do
            key=${file#point-}
            key=${key%.sp}
            index="${key/-/,}"
            [ -n "${table_delay[$index]:-}" ] || fail "the table has no point ${index}"
            echo "$key ${table_delay[$index]} ${point_delay[$key.sp]}"
        done | awk -v check="${check/,/-}" '
            function abs(x) { return x < 0 ? -x : x }
            function off(a, b) { return abs(a - b) / abs(a) }
            {
                for (edge = 0; edge < 2; ++edge) {
                    table = $(2 + edge) + 0; point = $(4 + edge) + 0
                    share = off(table, point)
                    if (share > worst) { worst = share; where = $1 " edge " edge + 1 }
                    if ($1 == check) {
                        printf "check point %s edge %d: table %.6g s, point deck %.6g s, %.4f%%\n", $1, edge + 1, table, point, share * 100
                        if (share > 0.001) missed = 1
                        found = 1
                    }
                }
            }
            END {
                printf "largest difference over every point: %.4f%% (%s)\n", worst * 100, where
                if (!found) { print "no check point " check; exit 1 }
                exit missed
            }
        '
    ) || {
        echo "$comparison"
        fail "a delay at the check point is more than 0.1% off the table's, or the check point is missing"
    }
fi

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
echo "benchmark-sky130: $cell $arc at $corner, first state, core ${core:-any}"
if [ -n "${table_wall:-}" ]; then
    echo "table:  1 deck, ${points_of[table.sp]} points, $table_wall s"
fi
if [ -n "${points_wall:-}" ]; then
    spread=$(for file in "${point_files[@]}"; do echo "${wall_of[$file]}"; done |
        awk 'NR == 1 || $1 < least { least = $1 } NR == 1 || $1 > most { most = $1 } { sum += $1 }
             END { printf "least %.3f s, mean %.3f s, greatest %.3f s a deck", least, sum / NR, most }')
    echo "points: ${#point_files[@]} decks, one point each, $points_wall s ($spread)"
fi
if [ -n "${table_wall:-}" ] && [ -n "${points_wall:-}" ]; then
    awk -v a="$points_wall" -v b="$table_wall" 'BEGIN { printf "ratio:  %.2f (points over table)\n", a / b }'
fi
if [ -n "${wall_of[load.sp]:-}" ]; then
    echo -n "load:   ${wall_of[load.sp]} s to load the models and the circuit and run nothing"
    first=${point_files[0]}
    if [ -n "${wall_of[$first]:-}" ]; then
        awk -v a="${wall_of[load.sp]}" -v b="${wall_of[$first]}" -v f="$first" 'BEGIN { printf ", %.1f%% of %s (%.3f s)", 100 * a / b, f, b }'
    fi
    echo
fi
if [ -n "${comparison:-}" ]; then
    echo "$comparison"
fi
