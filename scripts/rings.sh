#!/usr/bin/env bash
# ============================================================================
#  rings.sh  Guard-ring check over every built cell
# ============================================================================
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
rc="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
if [ $# -eq 0 ]; then
    echo "usage: $0 CELL..." >&2
    exit 2
fi
cells=("$@")

failed=0
for cell in "${cells[@]}"; do
    output=$(RINGS_LAYOUT="$root/build/mag/$cell.mag" RINGS_DECLARED="$root/build/mag/$cell.rings" \
        magic -dnull -noconsole -rcfile "$rc" "$root/checks/rings.tcl" </dev/null 2>&1)
    status=$?
    lines=$(grep '^rings: ' <<<"$output")
    if [ $status -ne 0 ] || ! grep -q "^rings: $cell: pass$" <<<"$lines"; then
        failed=1
        if [ -n "$lines" ]; then echo "$lines"; else echo "rings: $cell: FAIL: the check did not run (exit $status)"; fi
    else
        echo "$lines"
    fi
done
exit $failed
