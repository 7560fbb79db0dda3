#!/bin/bash
# Runs one corner of signoff's decode bench again with the extracted decoder's wiring capacitors left
# out, so its devices keep their drawn diffusion only. Usage, from the project's root after signoff run:
#   tools/decode_without_wiring.sh ss_cold [folder] [keep]
# With "keep" the capacitors stay, which repeats signoff's own run.
set -euo pipefail
corner=$1
out=${2:-build/decode_without_wiring}/$corner
keep=${3:-}
source=build/signoff/sram8t/spec/decode/$corner
[[ -f $source/run.sp && -f $source/cells.spice ]] || { echo "no signoff decode run at $corner in $source" >&2; exit 1; }
rm -rf "$out" && mkdir -p "$out"
cp "$source/run.sp" "$out/"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
if [[ $keep == keep ]]; then
    cp "$source/cells.spice" "$out/"
else
    awk '/^\.subckt sram8t_dec4to16 /{inside=1} /^\.ends/{inside=0} !(inside && /^[Cc]/)' \
        "$source/cells.spice" > "$out/cells.spice"
fi
before=$(grep -c '^[Cc]' "$source/cells.spice" || true)
after=$(grep -c '^[Cc]' "$out/cells.spice" || true)
removed=$((before - after))
[[ $removed -gt 0 || $keep == keep ]] || { echo "no wiring capacitor found in the decoder of $source" >&2; exit 1; }
vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\).*/\1/p' "$out/run.sp" | head -1)
(cd "$out" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1)
SIGNOFF_DIR=$out SIGNOFF_VDD=$vdd .venv/bin/python tests/cases/decode_post.py | tee "$out/post.log"
echo "$removed capacitors left out, at vdd=$vdd"
