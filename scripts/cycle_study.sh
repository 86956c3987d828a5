#!/usr/bin/env bash
# ============================================================================
#  cycle_study.sh  Transient settings against the decks before them
# ============================================================================
# usage: bash scripts/cycle_study.sh settings|start5 BENCH CORNER
#   settings  the deck of commit 7785d38 at the step ceiling and options of
#             the present deck
#   start5    the same with the CMFB start switch, five warm-up conversions
# BENCH is settle, supply or residue.  Both run on build/own/yc_mdac3.spice
# as built now, so `make own` comes first.  The run lands in
# build/study/VARIANT_BENCH_CORNER and its figures on standard output.
set -euo pipefail

variant=${1:-}; bench=${2:-}; corner=${3:-}
base=7785d38
case $variant in settings|start5) ;; *) echo "cycle_study: unknown variant '$variant'" >&2; exit 2 ;; esac
case $bench in settle|supply|residue) ;; *) echo "cycle_study: unknown bench '$bench'" >&2; exit 2 ;; esac
[ -n "$corner" ] || { echo "cycle_study: no corner" >&2; exit 2; }

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
work=build/study
name=${variant}_${bench}
deck=$work/${name}_$corner.sp
mkdir -p $work

# deck of the base commit at the present ceiling
ceiling=$(sed -n -E 's#^tran 0\.05n \S+ 0 ([0-9.]+n)$#\1#p' bench/$bench.sp)
[ -n "$ceiling" ] || { echo "cycle_study: no step ceiling in bench/$bench.sp" >&2; exit 1; }
git show $base:bench/$bench.sp > $deck
sed -i -E "s#^(tran 0\.05n \S+ 0) 0\.25n\$#\1 $ceiling#" $deck
grep -qE "^tran 0\.05n \S+ 0 $ceiling\$" $deck \
    || { echo "cycle_study: no 0.25 ns ceiling in $bench.sp of $base" >&2; exit 1; }

# simulator options of the present deck, ahead of the control block
options=$(grep '^\.options ' bench/$bench.sp || true)
if [ -n "$options" ]; then
    printf '%s\n\n' "$options" > $work/options_${name}_$corner.inc
    control=$(grep -n '^\.control$' $deck | cut -d: -f1)
    [ -n "$control" ] || { echo "cycle_study: no control block in $bench.sp of $base" >&2; exit 1; }
    sed -i "$((control - 1))r $work/options_${name}_$corner.inc" $deck
fi

# start switch block of the present settle deck, ahead of the clocks
if [ $variant = start5 ]; then
    first=$(grep -n '^\*  Start of the CMFB node' bench/settle.sp | cut -d: -f1)
    last=$(grep -n '^\*  Clocks' bench/settle.sp | cut -d: -f1)
    at=$(grep -n '^\*  Clocks' $deck | cut -d: -f1)
    [ -n "$first" ] && [ -n "$last" ] && [ -n "$at" ] \
        || { echo "cycle_study: no start block or no clock banner" >&2; exit 1; }
    sed -n "$((first - 1)),$((last - 2))p" bench/settle.sp > $work/start_${name}_$corner.inc
    sed -i "$((at - 2))r $work/start_${name}_$corner.inc" $deck
    grep -q '^Sstart ' $deck || { echo "cycle_study: start block not placed" >&2; exit 1; }
fi

# post step of the base commit, for the old conversion labels and points
post="tclsh bench/${bench}_post.tcl"
if [ $bench = supply ] || [ $bench = residue ]; then
    git show $base:bench/${bench}_post.tcl \
        | sed -e "s#\[file join \[file dirname \[info script\]\] mdac_oppoint.tcl\]#$root/bench/mdac_oppoint.tcl#" \
              -e "s#\[file join \[file dirname \[info script\]\] .. hand hand.tcl\]#$root/hand/hand.tcl#" \
        > $work/${bench}_post_$base.tcl
    post="tclsh $work/${bench}_post_$base.tcl"
fi

# configuration with the study bench added
config=$work/study_${name}_$corner.toml
cp signoff/mdac.toml $config
printf '\n[[bench]]\nname = "%s"\ndeck = "%s"\npost = "%s"\n' $name $deck "$post" >> $config
[ "${STUDY_DRY:-}" = 1 ] && exit 0
signoff sim $config $name --corner $corner -j 1 --out $work/${name}_$corner
