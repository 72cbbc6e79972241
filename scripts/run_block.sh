#!/usr/bin/env bash
# One block bench outside signoff
set -euo pipefail
[ $# -ge 4 ] || { echo "usage: $0 DECK PROCESS VDD TEMP [RES]" >&2; exit 2; }
deck=$1 proc=$2 vdd=$3 temp=$4 res=${5:-typ}
root=$(cd "$(dirname "$0")/.." && pwd)
[ -f "$deck" ] || { echo "no deck $deck" >&2; exit 2; }
case $proc in tt|ss|ff|sf|fs|tt_mismatch|ss_mismatch|ff_mismatch|sf_mismatch|fs_mismatch) ;;
  *) echo "process must be tt ss ff sf or fs (optionally with _mismatch), not $proc" >&2; exit 2;; esac
case $res in typ|bcs|wcs) ;; *) echo "res must be typ bcs or wcs, not $res" >&2; exit 2;; esac
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice
[ -d "$models" ] || { echo "no IHP SG13G2 models under $models" >&2; exit 2; }
name=$(basename "$deck" .sp)_${proc}_${vdd}V_${temp}C_${res}
out=$root/build/blocks/$name
mkdir -p "$out"
{
  echo "set num_threads=1"; echo "set ng_nomodcheck"; echo "set numdgt=10"
  for f in "$models"/osdi/*.osdi; do echo "osdi $f"; done
} > "$out/.spiceinit"
{
  head -1 "$deck"
  echo ".lib $models/models/cornerMOSlv.lib mos_$proc"
  echo ".lib $models/models/cornerRES.lib res_$res"
  echo ".lib $models/models/cornerCAP.lib cap_typ"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  tail -n +2 "$deck" | sed "s|\$ROOT|$root|g"
} > "$out/deck.sp"
cd "$out"
set +e
ngspice -b deck.sp > run.log 2>&1
rc=$?
set -e
if [ $rc -ne 0 ] || grep -Eq '^(Error|ERROR)|error:|Timestep too small|simulation\(s\) aborted' run.log; then
  echo "ngspice failed on $deck at $proc $vdd V $temp C res $res; see $out/run.log" >&2
  exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.]' run.log | grep -v -e '^Doing' -e '^Stack' || { echo "no figure printed; see $out/run.log" >&2; exit 1; }
