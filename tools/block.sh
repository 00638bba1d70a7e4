#!/usr/bin/env bash
# usage: tools/block.sh DECK CORNER  (runs a block bench outside signoff)
set -euo pipefail
deck=$(readlink -f "$1")
corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
dir="$root/build/blocks/$name-$corner"
mkdir -p "$dir"
{
    head -n 1 "$deck"
    python3 "$root/tools/header.py" "$corner"
    tail -n +2 "$deck" | sed -e "s#\.\./\.\./circuit/#$root/circuit/#" -e "s#/opt/pdk/#${PDK_ROOT:-/opt/pdk}/#"
} > "$dir/run.sp"
cd "$dir"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
if grep -qiE "^error|\berror:" run.log; then grep -iE "error" run.log | head -5; exit 1; fi
grep -E "^[a-z_0-9]+ = " run.log || true
