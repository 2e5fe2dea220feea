#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# fault-check.sh  fresh build in a planted copy, then one epoch-arcs command
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# signoff copies the project to another folder, where a copied CMake tree
# still names the original sources, so a fresh tree is configured here.
# ccache keyed on paths under this root recompiles only what a patch touched.
export CCACHE_BASEDIR="$PWD" CCACHE_DIR="$PWD/build/ccache"
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
cmake --build build/fault --target epoch-arcs -j "$(nproc)" >/dev/null
build/fault/epoch-arcs "$@"
