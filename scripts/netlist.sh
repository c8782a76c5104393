#!/usr/bin/env bash
# Schematic netlist
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: scripts/netlist.sh CELL [OUTPUT]" >&2
    exit 2
fi
cell=$1
name=$(basename "$cell")
output=${2:-netlists/$cell.spice}
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

# inputs
if [ -z "${PDK_ROOT:-}" ]; then
    echo "error: PDK_ROOT is not set" >&2
    exit 1
fi
if [ ! -f "xschem/$cell.sch" ]; then
    echo "error: xschem/$cell.sch not found" >&2
    exit 1
fi

# xschem exits 1 without a netlist when HOME has no .xschem folder
mkdir -p "${HOME:?HOME is not set}/.xschem"

# netlist into a scratch folder
scratch=build/netlist/$cell
rm -rf "$scratch"
mkdir -p "$scratch" "$(dirname "$output")"
echo "netlist: xschem/$cell.sch"
xschem -n -s -q -x --rcfile xschem/xschemrc --tcl "set top_is_subckt 1" \
    -o "$scratch" -N "$name.spice" "xschem/$cell.sch" > "$scratch/xschem.log" 2>&1 || {
    cat "$scratch/xschem.log" >&2
    echo "error: xschem failed on xschem/$cell.sch" >&2
    exit 1
}
if ! grep -q "^\.subckt $name " "$scratch/$name.spice"; then
    echo "error: no .subckt $name in the xschem netlist" >&2
    exit 1
fi

# header, and schematic paths relative to the project
{
    echo "** $cell netlist written by xschem from xschem/$cell.sch (scripts/netlist.sh $cell)"
    sed -e "s|$root/||g" "$scratch/$name.spice"
} > "$scratch/$name.relative.spice"
if grep -n -e "$root" -e "${PDK_ROOT%/}/" "$scratch/$name.relative.spice" >&2; then
    echo "error: absolute path left in the netlist" >&2
    exit 1
fi
mv "$scratch/$name.relative.spice" "$output"
echo "wrote $output"
