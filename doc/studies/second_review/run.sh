#!/usr/bin/env bash
# Second review runs
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
runs=${RUNS_DIR:-build/second_review_runs}
stamp=$(date +%Y%m%d-%H%M%S)

# Check the kit
if [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
  echo "no combined sky130 library under PDK_ROOT=$PDK_ROOT" >&2
  exit 1
fi

# Prepare one folder per run
prepare() {
  local folder=$runs/$stamp-$1
  mkdir -p "$folder"
  printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=1\n' > "$folder/.spiceinit"
  echo "$folder"
}

# Run one deck in its folder and keep the figures
simulate() {
  local folder=$1
  echo "running $(basename "$folder")"
  (cd "$folder" && ngspice -b deck.sp > ngspice.log 2>&1)
  grep -E '^[a-z_0-9]+ += ' "$folder/ngspice.log" > "$folder/figures.txt"
  echo "finished $(basename "$folder"), $(wc -l < "$folder/figures.txt") figures"
}

echo "ngspice: $(ngspice --version 2>&1 | grep -m1 -o 'ngspice-[0-9.]*')"
echo "runs go to $runs"

# Sweep the detector at three temperatures
detector=$(prepare case1_detector)
cp "$here/case1_detector.sp" "$detector/deck.sp"

# Run the rectifier at ss -40 C as committed and at tt 27 C
cold=$(prepare case2_rectifier_ss_m40)
cp "$here/case2_rectifier.sp" "$cold/deck.sp"
typical=$(prepare case2_rectifier_tt_27)
sed -e 's/sky130\.lib\.spice ss$/sky130.lib.spice tt/' -e 's/^\.temp -40$/.temp 27/' \
  "$here/case2_rectifier.sp" > "$typical/deck.sp"
if ! grep -q 'sky130\.lib\.spice tt$' "$typical/deck.sp" || ! grep -q '^\.temp 27$' "$typical/deck.sp"; then
  echo "corner substitution failed in $typical/deck.sp" >&2
  exit 1
fi

# Compare a return inside the cell under direct and series-capacitor drive, at tt 27 C
inside=$(prepare case2_return_in_cell)
cp "$here/case2_return_in_cell.sp" "$inside/deck.sp"

# Run with at most two simulators at once
simulate "$detector" &
first=$!
simulate "$inside" &
second=$!
wait "$first"
wait "$second"
simulate "$cold" &
first=$!
simulate "$typical" &
second=$!
wait "$first"
wait "$second"

# Collect the figures
for folder in "$detector" "$inside" "$cold" "$typical"; do
  echo "== $(basename "$folder")"
  cat "$folder/figures.txt"
done
