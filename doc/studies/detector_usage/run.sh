#!/usr/bin/env bash
# Detector in a user's design
# Usage, from the project's root: taskset -c 6 bash doc/studies/detector_usage/run.sh
set -euo pipefail
cd "$(dirname "$0")/../../.."
study=doc/studies/detector_usage
out=build/usage
corners="tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot"
rm -rf "$out"
mkdir -p "$out"

# Copy one corner's header and schematic netlist into a fresh run folder
prepare() {
    local corner=$1 folder=$2
    mkdir -p "$folder"
    cp "$out/signoff/spec/release/$corner/header.spice" "$out/signoff/spec/release/$corner/cells.spice" "$folder"
    printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$folder/.spiceinit"
}

# Run one deck in its folder and print its figures on one line
simulate() {
    local folder=$1 deck=$2 label=$3
    cp "$study/$deck" "$folder"
    if ! (cd "$folder" && ngspice -b "$deck" > ngspice.log 2>&1) || grep -q "^ *Error" "$folder/ngspice.log"; then
        echo "$label: ngspice failed, see $folder/ngspice.log" >&2
        exit 1
    fi
    echo "$label: $(grep -E '^[a-z_0-9]+ +=' "$folder/ngspice.log" | awk '{printf "%s=%s ", $1, $3}')"
}

# Run the release benches, which also write every corner's header
# signoff exits non-zero on the missed rows quiescent and release_fast, so its status is not judged here.
echo "release benches, schematic, every corner"
signoff sim signoff/detector.toml release release_fast --schematic --samples 0 -j 1 --out "$out/signoff" \
    > "$out/signoff.log" || true
grep -E "^release" "$out/signoff.log"

# Read the supply current on a slow rising ramp
echo "supply current against the rail"
for corner in $corners; do
    prepare "$corner" "$out/supply/$corner"
    simulate "$out/supply/$corner" supply.sp "supply $corner"
done

# Sweep valid after release from 1.2 V or 2.5 V, and below every release threshold
echo "output characteristic of valid"
for point in "1.2 1.0" "1.2 1.2" "2.5 2.5" "0.8 0.8" "0.5 0.5"; do
    read -r top rail <<< "$point"
    for corner in $corners; do
        folder="$out/output/${corner}_${top}_${rail}"
        prepare "$corner" "$folder"
        printf '.param top=%s rail=%s\n' "$top" "$rail" > "$folder/point.spice"
        simulate "$folder" output.sp "output $corner top $top V rail $rail V"
    done
done

# Time the rise of valid into load capacitances on a slow ramp
echo "rise of valid into a load"
for corner in ss_cold tt; do
    for load in 0 100f 1p 10p; do
        folder="$out/rise/${corner}_${load}"
        prepare "$corner" "$folder"
        printf '.param cload=%s\n' "$load" > "$folder/load.spice"
        simulate "$folder" rise.sp "rise $corner load $load"
    done
done

# Read one poly segment's resistance at three temperatures
echo "one poly segment"
for corner in tt_cold tt tt_hot; do
    folder="$out/segment/$corner"
    prepare "$corner" "$folder"
    cp "$study/poly_linear.spice" "$folder"
    simulate "$folder" segment.sp "segment $corner"
done

# Print the CPU time of one run's transient per time point
cost() {
    awk '/^Transient timepoints/ {points = $NF} /^Transient analysis time/ {time = $NF}
         END {printf "  %d time points, %.3f s, %.2f ms per point\n", points, time, 1e3 * time / points}' "$1/ngspice.log"
}

# Run the release ramp with the kit's poly resistor, the linear stand-in and the stand-in with coefficients
echo "run cost of the release ramp, one core"
for corner in $corners; do
    for variant in kit linear linear_tc; do
        folder="$out/cost/$variant/$corner"
        prepare "$corner" "$folder"
        cp "$out/signoff/spec/release/$corner/bench.spice" "$folder"
        case $variant in
            linear) replacement="poly_linear" ;;
            linear_tc) replacement="poly_linear tc=1" ;;
            *) replacement="" ;;
        esac
        if [ -n "$replacement" ]; then
            cat "$study/poly_linear.spice" > "$folder/cells.spice"
            sed "s/sky130_fd_pr__res_xhigh_po_0p35/$replacement/" "$out/signoff/spec/release/$corner/cells.spice" \
                >> "$folder/cells.spice"
        fi
        simulate "$folder" cost.sp "cost $variant $corner"
        cost "$folder"
    done
done
echo "done, runs in $out"
