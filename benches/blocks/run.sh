#!/usr/bin/env bash
# Runs one block design deck at one corner, outside signoff:
#   bash benches/blocks/run.sh DECK.sp CORNER
# The deck includes "corner.spice" (the model header of loutick/corners.py) and names project
# files as @ROOT@/ip/NAME.spice. Each run gets its own folder, build/blocks/DECK_CORNER/, and the
# deck's own output (wrdata files, .meas prints) lands there. Exits non-zero when ngspice fails.
set -euo pipefail
deck=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
name=$(basename "$deck" .sp)
dir="$root/build/blocks/${name}_${corner}"
mkdir -p "$dir"
(cd "$root" && python3 -m loutick.corners "$corner") > "$dir/corner.spice"
sed "s|@ROOT@|$root|g" "$deck" > "$dir/run.sp"
cd "$dir"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; echo "ngspice failed: $dir/run.log" >&2; exit 1; }
if grep -qiE "^error|fatal|no such|could not find|doAnalyses|singular" run.log; then
  grep -iE "^error|fatal|no such|could not find|doAnalyses|singular" run.log | head; echo "ngspice reported errors: $dir/run.log" >&2; exit 1
fi
grep -E "^[A-Za-z_][A-Za-z0-9_]* *= " run.log || true
