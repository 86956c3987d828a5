#!/usr/bin/env bash
# ============================================================================
#  netlist.sh  xschem LVS source netlists for the Yucap cells
# ============================================================================
set -euo pipefail

if [ $# -lt 2 ]; then
    echo "usage: $0 OUTDIR CELL..." >&2
    exit 2
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
mkdir -p "$1"
outdir=$(cd "$1" && pwd)
shift
cells=("$@")

# xschem exits 1 without a message when it cannot create ~/.xschem, as under
# a HOME that does not exist yet.
mkdir -p "$HOME/.xschem"

# Netlist options
# The kit symbol's lvs_format writes cap_cmim as a C card, which netgen does
# not pair with Magic's X cap_cmim, so lvs_netlist stays off and only the top
# cell is made a .subckt.
opts='set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; set spiceprefix 1'

cd "$root"
for cell in "${cells[@]}"; do
    out="$outdir/$cell.spice"
    rm -f "$out"

    # Netlist one cell
    if ! xschem -n -s -q -x --tcl "$opts" --rcfile xschem/xschemrc \
            -o "$outdir" -N "$cell.spice" "xschem/$cell.sch"; then
        echo "netlist.sh: xschem failed on $cell" >&2
        exit 1
    fi

    # Check the result
    if [ ! -s "$out" ]; then
        echo "netlist.sh: $out was not written" >&2
        exit 1
    fi
    if ! grep -q "^\.subckt $cell " "$out"; then
        echo "netlist.sh: $out has no .subckt $cell line" >&2
        exit 1
    fi
    echo "$out"
done
