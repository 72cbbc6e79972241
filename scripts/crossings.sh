#!/usr/bin/env bash
# Shortest benches at the crossings
set -uo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
pattern=${2:-.}
crossings=(
  "ss 1.08 125 bcs"
  "ff 1.08 125 typ"
  "ff 1.32 -40 bcs"
  "ss 1.08 -40 bcs"
  "ss 1.08 -40 wcs"
  "ff 1.32 125 bcs"
  "ff 1.32 125 wcs"
  "sf 1.08 -40 typ"
  "sf 1.08 125 typ"
  "fs 1.08 -40 typ"
  "fs 1.08 125 typ"
)
decks=(benches/startup.sp benches/blocks/ro_sel.sp benches/blocks/tm_drv.sp benches/blocks/cnt12.sp)
for c in "${crossings[@]}"; do
  echo "$c" | grep -q -e "$pattern" || continue
  for d in "${decks[@]}"; do echo "$d $c"; done
done |
  xargs -P "$jobs" -L 1 bash -c '
    out=$(scripts/run_block.sh "$0" "$1" "$2" "$3" "$4" 2>&1) && status=ok || status=FAILED
    echo "$0 | $1 $2 V $3 C rppd $4 | $status | $(echo "$out" | tr -s " " | tr "\n" ";")"'
