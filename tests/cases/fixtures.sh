#!/usr/bin/env bash
# ============================================================================
#  fixtures.sh  Bench outputs that the tests read in place of runs
# ============================================================================

set -euo pipefail
cd "$(dirname "$0")/../.."

config=signoff/mdac.toml
runs=build/signoff

# ----------------------------------------------------------------------------
#  Fixtures and the files kept of each
# ----------------------------------------------------------------------------

fixtures=(
    "mirror_n    tt      run.log run.sp post.log"
    "mirror_n    ss_hot  run.log run.sp post.log"
    "mirror_p    tt      run.log run.sp post.log"
    "mirror_p    ss_hot  run.log run.sp post.log"
    "pair_offset tt      values.csv"
    "ota         tt      run.log"
    "switch      tt      run.log run.sp post.log"
    "spread      tt      run.log"
    "loop        tt      run.log run.sp post.log"
)

# ----------------------------------------------------------------------------
#  One fixture
# ----------------------------------------------------------------------------

make_fixture() {
    local bench=$1 corner=$2
    shift 2
    local files=("$@")
    local target=tests/cases/${bench}_${corner}
    local folder=$runs/mdac.sim.$bench/spec/$bench/$corner
    local options=(--corner "$corner")

    # The offset row is a statistic over 30 samples, so its figure is in
    # values.csv, and the cells of sample 1 stand for every sample.
    if [[ $bench == pair_offset ]]; then
        options+=(--samples 30)
        folder=$runs/mdac.sim.$bench/spec/$bench/${corner}_sample_1
    fi

    local command="signoff sim $config $bench ${options[*]}"
    echo "fixtures: $command"
    rm -rf "$runs/mdac.sim.$bench"
    $command

    # cells of the run, fresh from the extractor
    local cells
    cells=$(sed -n 's/^\* \(yc_[a-z0-9_]*\), extracted by Magic$/\1/p' "$folder/cells.spice")
    if [[ -z $cells ]]; then
        echo "fixtures: $folder/cells.spice names no extracted cell" >&2
        exit 1
    fi
    # shellcheck disable=SC2086
    signoff extract $config $cells >/dev/null

    # The run folder's cells.spice is a title line and the extractions with
    # a blank line between them.  The tests rebuild it the same way.
    {
        echo "* The cells of bench $bench"
        local separator=""
        for cell in $cells; do
            printf '%s' "$separator"
            cat "build/extracted/$cell.spice"
            separator=$'\n'
        done
    } >build/fixture_cells.spice
    if ! cmp -s build/fixture_cells.spice "$folder/cells.spice"; then
        echo "fixtures: $folder/cells.spice is not the output of signoff extract" >&2
        exit 1
    fi

    # files of the run
    rm -rf "$target"
    mkdir -p "$target"
    for file in "${files[@]}"; do
        # logs are kept as .out, since the repository holds no .log files
        if [[ $file == values.csv ]]; then
            cp "$runs/mdac.sim.$bench/spec/values.csv" "$target/"
        elif [[ $file == *.log ]]; then
            cp "$folder/$file" "$target/${file%.log}.out"
        else
            cp "$folder/$file" "$target/"
        fi
    done

    # command, commit and inputs
    local commit
    commit=$(git rev-parse --short HEAD)
    if ! git diff --quiet HEAD -- bench design layout lib scripts signoff; then
        commit="$commit with uncommitted changes to its inputs"
    fi
    printf '%s\ncommit %s\n' "$command" "$commit" >"$target/made"
    local post
    post=$(awk -v bench="$bench" '
        /^\[\[/ { block = ($0 == "[[bench]]"); found = 0 }
        block && $0 ~ "^name *= *\"" bench "\"" { found = 1 }
        found && /^post *=/ { if (match($0, /tclsh [^ "]+/)) print substr($0, RSTART + 6, RLENGTH - 6); exit }
    ' $config)
    {
        sha1sum "bench/$bench.sp"
        if [[ -n $post ]]; then
            sha1sum "$post"
        fi
        for cell in $cells; do
            sha1sum "build/extracted/$cell.spice"
        done
    } >"$target/inputs.sha1"
}

# ----------------------------------------------------------------------------
#  Selection
# ----------------------------------------------------------------------------

made=0
for entry in "${fixtures[@]}"; do
    read -r -a words <<<"$entry"
    if [[ $# -eq 0 || ($# -eq 2 && $1 == "${words[0]}" && $2 == "${words[1]}") ]]; then
        make_fixture "${words[@]}"
        made=$((made + 1))
    fi
done
rm -f build/fixture_cells.spice

if [[ $made -eq 0 ]]; then
    echo "fixtures: no fixture of bench '${1:-}' at corner '${2:-}'" >&2
    exit 1
fi
