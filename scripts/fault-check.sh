#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fault-check.sh  fresh build in a planted copy, then one epoch-arcs command
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# signoff copies the project to another folder, where a copied CMake tree
# still names the original sources, so a fresh tree is configured here.
# ccache keyed on paths under this root recompiles only what a patch touched.
# ccache hashes the locale variables, so this build runs with none of them,
# as the main build does, whatever the caller's environment.
export CCACHE_BASEDIR="$PWD" CCACHE_DIR="$PWD/build/ccache"
unset LANG LC_ALL LC_CTYPE LC_MESSAGES
ccache --zero-stats >/dev/null
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
cmake --build build/fault --target epoch-arcs -j "$(nproc)" >/dev/null
ccache --print-stats | awk -F'\t' '
    $1 == "direct_cache_hit" || $1 == "preprocessed_cache_hit" { hits += $2 }
    $1 == "cache_miss" { misses += $2 }
    END { printf "fault build: %d objects from the compiler cache, %d compiled\n", hits, misses > "/dev/stderr" }'
build/fault/epoch-arcs "$@"
