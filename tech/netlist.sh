#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: tech/netlist.sh NAME" >&2
    exit 2
fi
name=$1
: "${PDK_ROOT:?PDK_ROOT must point at the open_pdks install}"

cd "$(dirname "$0")/.."
schematic=cells/$name/$name.sch
out=build/spice
netlist=$out/fidmux__$name.spice
if [ ! -f "$schematic" ]; then
    echo "netlist: no schematic $schematic" >&2
    exit 1
fi

# xschem can exit 1 without a netlist when HOME has no .xschem folder
mkdir -p "$HOME/.xschem" "$out"
rm -f "$netlist"

# work in a private folder, so that two runs of one cell never see each
# other's half-written netlist
work=$(mktemp -d "$out/.$name.XXXXXX")
trap 'rm -rf "$work"' EXIT
draft=$work/fidmux__$name.spice

fail() {
    echo "netlist: $1" >&2
    exit 1
}

# undo_type memory keeps runs that start in the same second off each
# other's undo files
status=0
xschem -n -s -q -x \
    --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$work" -N "fidmux__$name.spice" "$schematic" || status=$?

[ -s "$draft" ] || fail "xschem wrote no netlist for $name (exit $status)"
[ "$status" -eq 0 ] || fail "xschem exited $status for $name"

# a missing symbol only leaves a comment in the netlist
if grep -q "IS MISSING" "$draft"; then
    fail "$schematic places a symbol that xschem cannot find"
fi

# xschem names the subcircuit after the schematic file
sed -i -E "s/^\.subckt $name( |\$)/.subckt fidmux__$name\1/" "$draft"
grep -q "^\.subckt fidmux__$name\b" "$draft" || fail "no .subckt fidmux__$name for $name"

mv "$draft" "$netlist"
