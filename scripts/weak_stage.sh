#!/usr/bin/env bash
# One ratioed stage 3 sigma weak: level budget at the slow, hot, low-supply crossing
set -euo pipefail
cd "$(dirname "$0")/.."
proc=${1:-ss} vdd=${2:-1.08} temp=${3:-125} res=${4:-bcs}
out=build/weak
mkdir -p "$out"

# Each stage's device width, as the cells draw it (um)
width() { sed -n 's/^XM1A .* w=\([0-9.]*\)u .*/\1/p' "$1"; }
w0n=$(width cells/ratioed_n.sp) w0p=$(width cells/ratioed_p.sp)
[ -n "$w0n" ] && [ -n "$w0p" ] || { echo "weak_stage: no XM1A width in the stage cells" >&2; exit 1; }

# Draw 40 pull-down pairs of each polarity from the kit's mismatch models
n=40
{
  echo "stage current spread, $n pairs a polarity"
  echo ".option seed=11"
  echo "vdd vdd 0 {vdd}"
  for k in $(seq 1 $n); do
    echo "vn$k dn$k 0 {vdd}"
    echo "XNA$k dn$k vdd 0 0 sg13_lv_nmos w=${w0n}u l=0.13u ng=1"
    echo "XNB$k dn$k vdd 0 0 sg13_lv_nmos w=${w0n}u l=0.13u ng=1"
    echo "vp$k dp$k 0 0"
    echo "XPA$k dp$k 0 vdd vdd sg13_lv_pmos w=${w0p}u l=0.13u ng=1"
    echo "XPB$k dp$k 0 vdd vdd sg13_lv_pmos w=${w0p}u l=0.13u ng=1"
  done
  echo ".control"
  echo "op"
  echo "let in = vector($n)"
  echo "let ip = vector($n)"
  for k in $(seq 1 $n); do
    echo "let in[$((k - 1))] = -i(vn$k)"
    echo "let ip[$((k - 1))] = i(vp$k)"
  done
  echo "let sn = sqrt(mean((in - mean(in))^2))/mean(in)*100"
  echo "let sp = sqrt(mean((ip - mean(ip))^2))/mean(ip)*100"
  echo "print sn sp"
  echo ".endc"
  echo ".end"
} > "$out/stage_sigma.sp"
echo "weak_stage: drawing $n pairs a polarity at ${proc}_mismatch, $vdd V, $temp C" >&2
sigma=$(scripts/run_block.sh "$out/stage_sigma.sp" "${proc}_mismatch" "$vdd" "$temp" "$res")
echo "$sigma"
sn=$(echo "$sigma" | awk '$1 == "sn" {print $3}')
sp=$(echo "$sigma" | awk '$1 == "sp" {print $3}')
[ -n "$sn" ] && [ -n "$sp" ] || { echo "weak_stage: no current spread printed" >&2; exit 1; }

# Scale the fifth stage's devices to 3 sigma less current (width is near proportional here)
wn=$(awk -v s="$sn" -v w0="$w0n" 'BEGIN { printf "%.4f", w0 * (1 - 3 * s / 100) }')
wp=$(awk -v s="$sp" -v w0="$w0p" 'BEGIN { printf "%.4f", w0 * (1 - 3 * s / 100) }')
echo "weak_stage: sigma N ${sn} %, P ${sp} %; fifth stage at w = ${wn} um (N), ${wp} um (P)" >&2
sed -e '/^\.subckt ratioed_n /,/^\.ends/!d' -e 's/ratioed_n/ratioed_n_weak/' \
    -e "s/w=${w0n}u/w=${wn}u/" cells/ratioed_n.sp > "$out/ratioed_n_weak.sp"
sed -e '/^\.subckt ratioed_p /,/^\.ends/!d' -e 's/ratioed_p/ratioed_p_weak/' \
    -e "s/w=${w0p}u l=0.13u ng=1/w=${wp}u l=0.13u ng=1/" cells/ratioed_p.sp > "$out/ratioed_p_weak.sp"
grep -q "w=${wn}u" "$out/ratioed_n_weak.sp" && grep -q "w=${wp}u" "$out/ratioed_p_weak.sp" ||
  { echo "weak_stage: device widths not found in the stage cells" >&2; exit 1; }
for ring in n p; do
  sed -e "s|^\.include ratioed_$ring.sp|.include $PWD/cells/ratioed_$ring.sp\n.include $PWD/$out/ratioed_${ring}_weak.sp|" \
      -e "s|^\(X5 a4 a5 vdd vg$ring vss ratioed_$ring\)$|\1_weak|" cells/ro_$ring.sp > "$out/ro_$ring.sp"
  grep -q "ratioed_${ring}_weak$" "$out/ro_$ring.sp" || { echo "weak_stage: no fifth stage in ro_$ring" >&2; exit 1; }
done
sed -e "s|^\.include ro_|.include $PWD/$out/ro_|" cells/ro_pair.sp > "$out/ro_pair.sp"

# Run the start-up bench on the pair with the weak stages
# Add the reshaper inverters' switching points from a DC sweep of copies of them
sed -e "s|\$ROOT/cells/ro_pair.sp|$PWD/$out/ro_pair.sp|" -e '/^\.endc/,$d' benches/startup.sp > "$out/startup_weak.sp"
cat >> "$out/startup_weak.sp" <<'EOF'
dc vin 0 1.3 1m
meas dc vm_n find v(vin) when v(rn)=v(vin)
meas dc vm_p find v(vin) when v(rp)=v(vin)
.endc
vin vin 0 0
XRNP rn vin vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
XRNN rn vin 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XRPP rp vin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRPN rp vin 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
.save v(vin) v(rn) v(rp)
.end
EOF
echo "weak_stage: start-up bench at $proc, $vdd V, $temp C, rppd $res" >&2
scripts/run_block.sh "$out/startup_weak.sp" "$proc" "$vdd" "$temp" "$res"
