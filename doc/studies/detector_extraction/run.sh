#!/usr/bin/env bash
# Extracted against schematic release of the detector at every corner, then netlist variants at tt and ff_hot.
# Usage, from the project's root after make all: bash doc/studies/detector_extraction/run.sh [JOBS]
set -euo pipefail
cd "$(dirname "$0")/../../.."
jobs=${1:-2}
out=build/detector_extraction
rm -rf "$out"

# Run the release bench at every corner on both netlists
signoff sim signoff/detector.toml release --samples 0 -j "$jobs" --out "$out/extracted" | grep "^release "
signoff sim signoff/detector.toml release --schematic --samples 0 -j "$jobs" --out "$out/schematic" | grep "^release "

# Run the variants one by one
python3 doc/studies/detector_extraction/variants.py "$out" tt ff_hot
