#!/usr/bin/env bash
# ============================================================================
#  unit_spread.sh  Spread bench at every corner, then the unit check
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=build/unit_spread
cd "$root"

# corners of the configuration
corners=$(sed -n '/^\[\[corner\]\]/,/^name/s/^name *= *"\(.*\)"/\1/p' signoff/mdac.limits.toml)
if [ -z "$corners" ]; then
    echo "unit_spread: FAIL: no corner found in signoff/mdac.limits.toml"
    exit 1
fi

# signoff sim exits 1 when its own cap_spread row misses.  That verdict is
# not this check's, so only the logs that it leaves are judged here, and a
# log that is missing or cut short fails below.
mkdir -p build
signoff sim signoff/mdac.toml spread --corner "$(paste -sd, <<<"$corners")" -j 1 --out "$out" \
    >"$out.txt" 2>&1
status=$?
if [ $status -ne 0 ]; then
    echo "unit_spread: note: signoff sim exited $status, its output is in $out.txt"
fi

failed=0
for corner in $corners; do
    tclsh checks/unit_spread.tcl "$out/spec/spread/$corner/run.log" "$corner" || failed=1
done
exit $failed
