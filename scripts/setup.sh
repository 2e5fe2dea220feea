#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# setup.sh  install build dependencies and configure the build
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

packages=(cmake g++ make ccache libeigen3-dev libgtest-dev libtomlplusplus-dev nlohmann-json3-dev
          libcli11-dev libssl-dev zlib1g-dev)

missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if ((${#missing[@]})); then
    echo "setup: installing ${missing[*]}"
    sudo_command=()
    [ "$(id -u)" -eq 0 ] || sudo_command=(sudo)
    "${sudo_command[@]}" apt-get update -qq
    DEBIAN_FRONTEND=noninteractive "${sudo_command[@]}" apt-get install -y -qq "${missing[@]}" >/dev/null
fi

# tools the flow runs where they are installed
for tool in ngspice signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
for name in PDK_ROOT FLOW_HOME; do
    [ -n "${!name:-}" ] || { echo "setup: $name is not set" >&2; exit 1; }
done

# one ccache for the main build and for fault copies, under build/; ccache
# hashes the locale variables, so both builds run with none of them
export CCACHE_BASEDIR="$PWD" CCACHE_DIR="$PWD/build/ccache"
unset LANG LC_ALL LC_CTYPE LC_MESSAGES
cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache >/dev/null
cmake --build build/cmake -j "$(nproc)"
