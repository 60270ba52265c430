#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# failures.sh  the sequencer test's failure count as a figure
# ------------------------------------------------------------------------------
# With a log file, reads it; otherwise builds and runs tests/seq in a folder of
# its own. Prints "failures = M" and "checks = N+M" from the closing line
# "N passed, M failed", and exits 1 where that line is missing.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)

if [ $# -ge 1 ]; then
  log=$1
else
  work=${SIGNOFF_DIR:-$(mktemp -d)}
  iverilog -g2012 -Wall -I "$root/benches/seq" -s tb_ldo_seq -o "$work/tb_ldo_seq.vvp" "$root/rtl/ldo_seq.sv" "$root/tests/seq/tb_ldo_seq.sv"
  log=$work/tb_ldo_seq.log
  vvp -N "$work/tb_ldo_seq.vvp" > "$log" || true
fi

summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 || true)
if [ -z "$summary" ]; then
  echo "no closing line 'N passed, M failed' in $log" >&2
  exit 1
fi
read -r passed _ failed _ <<< "$summary"
echo "failures = $failed"
echo "checks = $((passed + failed))"
