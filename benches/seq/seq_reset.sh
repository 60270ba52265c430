#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# seq_reset.sh  unknown outputs of the sequencer after reset, as a figure
# ------------------------------------------------------------------------------
# bash benches/seq/seq_reset.sh [LOG]
# Without LOG: compiles benches/seq/tb_seq_reset.sv with rtl/ldo_seq.sv
# (iverilog -g2012 -Wall) into $SIGNOFF_DIR, or build/seq where it is unset,
# runs it with vvp and keeps tb_seq_reset.log there. With LOG: reads that log.
# Prints "unknown_outputs = N" from the log's last line, its only
# "name = value" line. Exits 1 where compilation or vvp fails, where the last
# line is not "unknown_outputs = N", where the line before it is not
# "C cases", or where C and N disagree with the "case NAME: K of M samples
# unknown" lines (their number, the sum of K), or one of those is garbled.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)

die() { echo "seq_reset: $*" >&2; exit 1; }

if [ $# -ge 1 ]; then
  log=$1
else
  work=${SIGNOFF_DIR:-$root/build/seq}
  mkdir -p "$work"
  log=$work/tb_seq_reset.log
  rm -f "$log" "$work/tb_seq_reset.vvp"
  if ! iverilog -g2012 -Wall -I "$root/benches/seq" -s tb_seq_reset -o "$work/tb_seq_reset.vvp" \
      "$root/rtl/ldo_seq.sv" "$root/benches/seq/tb_seq_reset.sv" \
      > "$work/tb_seq_reset.compile.log" 2>&1; then
    cat "$work/tb_seq_reset.compile.log" >&2
    die "compilation failed"
  fi
  cat "$work/tb_seq_reset.compile.log" >&2
  status=0
  vvp -N "$work/tb_seq_reset.vvp" > "$log" 2>&1 || status=$?
  if [ "$status" -ne 0 ]; then
    tail -n 5 "$log" >&2
    die "vvp exited with status $status"
  fi
fi

[ -s "$log" ] || die "no log, or an empty one: $log"
closing=$(tail -n 1 "$log")
[[ $closing =~ ^unknown_outputs\ =\ ([0-9]{1,9})$ ]] \
  || die "$log does not close with the unknown_outputs line (last line: ${closing//=/:})"
n=$((10#${BASH_REMATCH[1]}))
summary=$(tail -n 2 "$log" | head -n 1)
[[ $summary =~ ^([0-9]{1,4})\ cases$ ]] || die "line before the last of $log is not 'C cases': '$summary'"
cases=$((10#${BASH_REMATCH[1]}))

seen=0
sum=0
while IFS= read -r line; do
  [[ $line =~ ^case\ .+:\ ([0-9]{1,9})\ of\ ([0-9]{1,9})\ samples\ unknown ]] \
    || die "garbled case line in $log: '$line'"
  k=$((10#${BASH_REMATCH[1]}))
  m=$((10#${BASH_REMATCH[2]}))
  [ "$m" -gt 0 ] && [ "$k" -le "$m" ] || die "case line with K > M or no samples: '$line'"
  seen=$((seen + 1))
  sum=$((sum + k))
done < <(grep '^case ' "$log" || true)

[ "$cases" -gt 0 ] || die "no cases in $log"
[ "$seen" -eq "$cases" ] && [ "$sum" -eq "$n" ] \
  || die "$log closes with $cases cases and $n unknown, but holds $seen case lines summing to $sum"

echo "unknown_outputs = $n"
