#!/usr/bin/env bash
# Netlist an xschem cell
set -euo pipefail

# Read the arguments
if [ $# -ne 2 ]; then
  echo "usage: $0 CELL OUT_DIR" >&2
  exit 2
fi
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd -P)
xschem_dir=$root/xschem
schematic=$xschem_dir/$cell.sch
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Check the inputs
if [ ! -f "$schematic" ]; then
  echo "netlist: no schematic $schematic" >&2
  exit 1
fi
mkdir -p "$2"
out_dir=$(cd "$2" && pwd -P)
netlist=$out_dir/$cell.spice
rm -f "$netlist"

# Give xschem a config folder
# Without $HOME/.xschem some batch runs exit 1 and write nothing, so make it first.
mkdir -p "$HOME/.xschem"

# Write the LVS netlist
# Keep undo in memory so that parallel runs do not share undo files on disk.
echo "netlist: $cell -> $netlist"
xschem -n -s -q -x \
  --rcfile "$xschem_dir/xschemrc" \
  --tcl 'set lvs_netlist 1; set undo_type memory' \
  -o "$out_dir" -N "$cell.spice" \
  "$schematic"

# Check the result
# xschem exits 0 even when a symbol is not found, so look for its marker too.
if [ ! -f "$netlist" ] || ! grep -q "^\.subckt $cell " "$netlist"; then
  echo "netlist: xschem wrote no .subckt $cell" >&2
  exit 1
fi
if grep -q 'IS MISSING' "$netlist"; then
  echo "netlist: missing symbols in $cell" >&2
  grep 'IS MISSING' "$netlist" >&2
  exit 1
fi

# Drop the checkout path
# xschem always writes the absolute sch_path and sym_path, so make them relative to the repository.
root_pattern=$(printf '%s' "$root/" | sed 's/[][\.*^$|]/\\&/g')
sed -i "s|^\(\*\* s[cy][hm]_path: \)$root_pattern|\1|" "$netlist"
