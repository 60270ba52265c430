#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# seq_bench.sh  the sequencer bench around the real-number model, as a figure
# ------------------------------------------------------------------------------
# bash benches/seq/seq_bench.sh [LOG]
# Without LOG: compiles benches/seq/tb_seq_bench.sv with rtl/ldo_seq.sv and
# model/ldo_model.sv (iverilog -g2012 -Wall, -I model for the generated
# parameter file) into $SIGNOFF_DIR, or build/seq where it is unset, runs it
# with vvp and keeps tb_seq_bench.log there. With LOG: reads that log only.
# Prints "failures = N" from the log's last line, its only "name = value"
# line; the FAIL lines go to stderr. Exits 1 where compilation or vvp fails,
# where the last line is not "failures = N", where the line before it is not
# "C checks, P passed", or where N, C and P disagree with the PASS and FAIL
# lines counted in the log.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)

die() { echo "seq_bench: $*" >&2; exit 1; }

if [ $# -ge 1 ]; then
  log=$1
else
  work=${SIGNOFF_DIR:-$root/build/seq}
  mkdir -p "$work"
  log=$work/tb_seq_bench.log
  rm -f "$log" "$work/tb_seq_bench.vvp"
  if ! iverilog -g2012 -Wall -I "$root/model" -I "$root/benches/seq" -s tb_seq_bench -o "$work/tb_seq_bench.vvp" \
      "$root/rtl/ldo_seq.sv" "$root/model/ldo_model.sv" "$root/benches/seq/tb_seq_bench.sv" \
      > "$work/tb_seq_bench.compile.log" 2>&1; then
    cat "$work/tb_seq_bench.compile.log" >&2
    die "compilation failed"
  fi
  cat "$work/tb_seq_bench.compile.log" >&2
  status=0
  vvp -N "$work/tb_seq_bench.vvp" > "$log" 2>&1 || status=$?
  if [ "$status" -ne 0 ]; then
    tail -n 5 "$log" >&2
    die "vvp exited with status $status"
  fi
fi

[ -s "$log" ] || die "no log, or an empty one: $log"
closing=$(tail -n 1 "$log")
[[ $closing =~ ^failures\ =\ ([0-9]{1,6})$ ]] || die "$log does not close with the failures line (last line: ${closing//=/:})"
n=$((10#${BASH_REMATCH[1]}))
summary=$(tail -n 2 "$log" | head -n 1)
[[ $summary =~ ^([0-9]{1,6})\ checks,\ ([0-9]{1,6})\ passed$ ]] \
  || die "line before the last of $log is not 'C checks, P passed': '$summary'"
checks=$((10#${BASH_REMATCH[1]}))
passes=$((10#${BASH_REMATCH[2]}))
pass_lines=$(grep -c '^PASS  ' "$log" || true)
fail_lines=$(grep -c '^FAIL  ' "$log" || true)
[ "$checks" -gt 0 ] || die "no checks in $log"
[ "$pass_lines" -eq "$passes" ] && [ "$fail_lines" -eq "$n" ] && [ "$checks" -eq $((passes + n)) ] \
  || die "$log counts $passes passed and $n failed of $checks, but holds $pass_lines PASS and $fail_lines FAIL lines"

grep '^FAIL  ' "$log" >&2 || true
echo "failures = $n"
