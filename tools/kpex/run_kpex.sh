#!/usr/bin/env bash
# kpex 2.5D extraction of one layout, with the venv of tools/kpex/README.md
set -euo pipefail

usage="usage: run_kpex.sh GDS CELL SCHEMATIC OUT_DIR [SUBCIRCUIT_FILE...]"
if (( $# < 4 )); then
    echo "$usage" >&2
    exit 2
fi
gds=$1
cell=$2
schematic=$3
out_dir=$4
shift 4

repo=$(cd "$(dirname "$0")/../.." && pwd)
kpex=$repo/build/kpex/venv/bin/kpex
if [[ ! -x $kpex ]]; then
    echo "run_kpex.sh: $kpex not found; make build/kpex/venv as tools/kpex/README.md says" >&2
    exit 1
fi
for file in "$gds" "$schematic" "$@"; do
    if [[ ! -f $file ]]; then
        echo "run_kpex.sh: $file not found" >&2
        exit 1
    fi
done

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
mkdir -p "$out_dir"

# schematic with its subcircuits
# kpex reads one schematic file and does not look for the cells it instantiates, so files
# given after OUT_DIR are put ahead of it in one copy; without them the device names of the
# netlist stay those of the layout.
if (( $# )); then
    cat "$@" "$schematic" > "$out_dir/schematic.spice"
    schematic=$out_dir/schematic.spice
fi

# extraction
# kpex names its run folder after the GDS and the cell; the result file is asked for at a
# fixed place so that the netlist is found from it, and removed first so that a stale one
# from an earlier run is never read.
result=$out_dir/kpex_result.json
rm -f "$result"
started=$SECONDS
if ! "$kpex" extract --pdk ihp_sg13g2 --2.5D --mode CC \
        --gds "$gds" --cell "$cell" --schematic "$schematic" \
        --out-dir "$out_dir" --out-result "$result" --threads 2 > "$out_dir/kpex.out" 2>&1; then
    tail -n 40 "$out_dir/kpex.out" >&2
    echo "run_kpex.sh: kpex failed, see $out_dir/kpex.out" >&2
    exit 1
fi
echo "run_kpex.sh: $cell extracted in $((SECONDS - started)) s, result in $result"
