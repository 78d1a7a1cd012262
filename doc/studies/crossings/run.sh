#!/usr/bin/env bash
# Crossing study: the shortest bench of each block once at each crossing corner, outside CI.
# Both run on the extracted layout: the rectifier's startup bench and the detector's release bench.
# Usage, from the project's root after make all:
#   bash doc/studies/crossings/run.sh [JOBS]
# Each run writes build/crossings/BLOCK/CORNER/ and its printout to build/crossings/BLOCK/CORNER.txt.
set -euo pipefail
cd "$(dirname "$0")/../../.."
jobs=${1:-2}
corners="ss_cold_high ff_hot_high ss_hot_low ff_cold_low ss_27_low ss_27_high ff_27_low ff_27_high"
runs=""
for corner in $corners; do
  runs+="rectifier startup_crossing $corner --samples 0"$'\n'
  runs+="detector release $corner --samples 0"$'\n'
done
printf '%s' "$runs" | xargs -P "$jobs" -L 1 bash -c '
  block=$0 bench=$1 corner=$2; shift 2
  out=build/crossings/$block/$corner
  mkdir -p "$(dirname "$out")"
  rm -rf "$out"
  if signoff sim doc/studies/crossings/$block.toml $bench --corner $corner "$@" -j 1 --out "$out" > "$out.txt" 2>&1; then
    echo "$block $corner: done"
  else
    echo "$block $corner: signoff sim exited non-zero, see $out.txt"
  fi'
for corner in $corners; do
  for block in rectifier detector; do
    echo "== $block $corner"
    grep -E "^(startup_crossing|release) $corner:|^row " "build/crossings/$block/$corner.txt" || echo "no figures"
  done
done
