#!/usr/bin/env bash
# Wake-up study, rectifier and detector on one rail
# Usage, from the project's root: taskset -c 2,3,4 bash doc/studies/system/run.sh [JOBS]
set -euo pipefail
cd "$(dirname "$0")/../../.."
jobs=${1:-3}
study=doc/studies/system
work=build/studies/system
corners="tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot"
driver="python3 $study/system.py"
rm -rf "$work"
mkdir -p "$work/inputs"

# Build the layouts that signoff extracts
echo "building netlists and layouts"
make netlists gds > "$work/make.log"

# Extract both blocks and keep their headers and netlists
# signoff exits non-zero on the detector's missed quiescent row, so its status is not judged here.
echo "extracting the rectifier (steady, tt, 900 MHz)"
signoff sim signoff/rectifier.toml steady --corner tt --at freq=9e8 -j 1 --out "$work/signoff/rectifier" \
    > "$work/signoff_rectifier.log" || true
echo "extracting the detector (release, every corner)"
signoff sim signoff/detector.toml release --samples 0 -j "$jobs" --out "$work/signoff/detector" \
    > "$work/signoff_detector.log" || true
rectifier_run=$work/signoff/rectifier/spec/steady/tt_freq_900000000.0
detector_runs=$work/signoff/detector/spec/release
cp "$rectifier_run/cells.spice" "$work/inputs/rectifier.spice"
cp "$detector_runs/tt/cells.spice" "$work/inputs/detector_kit.spice"

# Take each corner's models from the detector's run; the rectifier's header differs only in vdd and freq
for corner in $corners; do
    cp "$detector_runs/$corner/header.spice" "$work/inputs/header_$corner.spice"
done

# Put the linear stand-in in place of every poly segment
cat "$study/poly_linear.spice" > "$work/inputs/detector_linear.spice"
sed 's/sky130_fd_pr__res_xhigh_po_0p35/poly_linear/' "$work/inputs/detector_kit.spice" \
    >> "$work/inputs/detector_linear.spice"

# Run ss_cold near the chatter band, then find the lowest waking amplitude from those runs
echo "ss_cold at 320, 325 and 330 mV"
$driver run -j "$jobs" system:ss_cold:320:150 system:ss_cold:325:150 system:ss_cold:330:150
echo "bisection of the lowest waking amplitude at ss_cold"
$driver bisect --corner ss_cold -j "$jobs"
lowest=$(awk '{print 1e3 * $1}' "$work/lowest_ss_cold.txt")

# Run every corner at 350 mV, long enough to settle after the load turns on, and the stand-in against the kit
cases=""
for corner in ss_cold tt_cold ff_cold; do
    cases+=" system:$corner:350:60"
done
for corner in tt ss_hot tt_hot ff_hot; do
    cases+=" system:$corner:350:45"
done
cases+=" kit:ff_hot:350:8 system:ff_hot:350:8"
echo "every corner at 350 mV, stand-in check"
$driver run -j "$jobs" $cases

# Run the rectifier alone into the core load at each amplitude
cases=""
for corner in $corners; do
    cases+=" alone:$corner:350:50"
done
for amplitude in 320 325 330 "$lowest"; do
    cases+=" alone:ss_cold:$amplitude:100"
done
echo "rectifier alone"
$driver run -j "$jobs" $cases

# Run the lowest waking amplitude at ss_cold again with the core on from the start
echo "ss_cold at the lowest waking amplitude, core on"
$driver run -j 1 "loaded:ss_cold:$lowest:60"

echo "figures"
$driver table | tee "$work/table.txt"
