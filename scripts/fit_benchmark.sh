#!/usr/bin/env bash
# Refit the stack arcs of nand2_1 from saved fit runs, one core, and print each arc's seconds and steps
# usage: scripts/fit_benchmark.sh [BUILD] [CORE]
set -euo pipefail
build=${1:-build}
core=${2:-0}
zulu=$build/zulu
folder=$build/work/plain/tt_025C_1v80/nand2_1
[ -x "$zulu" ] || { echo "fit_benchmark: $zulu not found, run make build" >&2; exit 1; }
[ -d "$folder/measurements" ] || { echo "fit_benchmark: $folder has no measurements, run make characterise" >&2; exit 1; }

# refit a copy, so that the build's models stay as they are
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
mkdir -p "$scratch/build"
cp -r "$build/work" "$scratch/build/"
echo "fit_benchmark: refitting nand2_1 on core $core"
taskset -c "$core" "$zulu" refit --build "$scratch/build" --cell sky130_fd_sc_hd__nand2_1 --jobs 1 \
  2> "$scratch/refit.err" > "$scratch/refit.out" || { cat "$scratch/refit.err" >&2; exit 1; }
grep '^fit time:' "$scratch/refit.err" | sed 's/^fit time: /  /'
cat "$scratch/refit.out"
