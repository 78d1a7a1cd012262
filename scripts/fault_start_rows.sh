#!/usr/bin/env bash
# Start rows of a fault patch
set -euo pipefail

if [ $# -lt 1 ] || [ ! -f "$1" ]; then
  echo "usage: bash scripts/fault_start_rows.sh tests/faults/NAME.patch [jobs]" >&2
  exit 2
fi
patch_file=$1
jobs=${2:-4}
root=$(cd "$(dirname "$0")/.." && pwd)
table=benches/steady_start.csv
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Copy the work tree without its builds and plant the fault
echo "fault_start_rows: planting $patch_file in $work"
rsync -a --exclude /.git --exclude /build --exclude /spec "$root/" "$work/"
patch -d "$work" -p1 --quiet < "$patch_file"
make -C "$work" --no-print-directory cells gds

# Settle the weakened chain where the fault's rows run: 900 MHz, straight feed, every corner
(cd "$work" && python3 -m rickl.benches.start_table --freq 9e8 --cseries 0 --update -j "$jobs")

# Keep the patch's header, then diff every file that it touches and the start table
files=$(grep '^--- a/' "$patch_file" | sed 's|^--- a/||; s|[[:space:]].*||' | grep -vx "$table" || true)
{
  sed '/^--- a\//,$d' "$patch_file"
  for file in $files $table; do
    diff -u --label "a/$file" --label "b/$file" "$root/$file" "$work/$file" || [ $? -eq 1 ]
  done
} > "$work/new.patch"

# Check that the new patch applies to the work tree before replacing the old one
patch -d "$root" -p1 --dry-run --quiet < "$work/new.patch"
cp "$work/new.patch" "$patch_file"
echo "fault_start_rows: wrote $patch_file"
