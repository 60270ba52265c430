#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  tests of the sequencer benches' scripts and of the logic fault
# ------------------------------------------------------------------------------
# bash tests/seq_benches/run.sh (make seq-bench-test)
# 1. benches/seq/seq_bench.sh and seq_reset.sh on the made-up logs in
#    tests/cases/seq_benches: a known count (and a zero) read exactly; a log
#    cut before its closing line, a garbled count, and counts that disagree
#    with the log's own lines refused, with no figure printed.
# 2. The logic fault: seq_bench on a copy of the tree under build/seq_benches
#    gives a figure, and with tests/faults/seq_logic.patch applied to a second
#    copy it fails at least one check that the first copy passes.
# Prints "pass NAME" or "FAIL NAME (why)" a test; the last line is
# "N passed, M failed". Exits 1 where any test failed.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/seq_benches
bench=$root/benches/seq/seq_bench.sh
reset=$root/benches/seq/seq_reset.sh
work=$root/build/seq_benches

passed=0
failed=0
ok()  { passed=$((passed + 1)); echo "pass  $1"; }
bad() { failed=$((failed + 1)); echo "FAIL  $1"; }

# exits 0 and prints exactly the line wanted
expect_figure() {     # NAME SCRIPT LOG LINE
  local out status=0
  out=$(bash "$2" "$3" 2>/dev/null) || status=$?
  if [ "$status" -eq 0 ] && [ "$out" = "$4" ]; then ok "$1"
  else bad "$1 (status $status, printed '$out', wanted '$4')"; fi
}

# exits non-zero and prints no "name = value" line
expect_refusal() {    # NAME SCRIPT LOG
  local out status=0
  out=$(bash "$2" "$3" 2>/dev/null) || status=$?
  if [ "$status" -ne 0 ] && ! grep -Eq '^[A-Za-z_]+ = ' <<< "$out"; then ok "$1"
  else bad "$1 (status $status, printed '$out')"; fi
}

# ---- 1. the scripts on made-up logs
expect_figure  "seq_bench.sh reads 2 failures"                 "$bench" "$cases/bench_two_failed.log"    "failures = 2"
expect_figure  "seq_bench.sh reads 0 failures"                 "$bench" "$cases/bench_none_failed.log"   "failures = 0"
expect_refusal "seq_bench.sh refuses a log with no closing line" "$bench" "$cases/bench_no_closing.log"
expect_refusal "seq_bench.sh refuses a garbled count"          "$bench" "$cases/bench_garbled_count.log"
expect_refusal "seq_bench.sh refuses a count that misses a FAIL line" "$bench" "$cases/bench_count_mismatch.log"
expect_refusal "seq_bench.sh refuses a missing log"            "$bench" "$cases/no_such.log"
expect_refusal "seq_bench.sh refuses an empty log"             "$bench" /dev/null

expect_figure  "seq_reset.sh reads 3 unknown outputs"          "$reset" "$cases/reset_three.log"         "unknown_outputs = 3"
expect_refusal "seq_reset.sh refuses a log with no closing line" "$reset" "$cases/reset_no_closing.log"
expect_refusal "seq_reset.sh refuses a garbled count"          "$reset" "$cases/reset_garbled_count.log"
expect_refusal "seq_reset.sh refuses a total that is not the cases' sum" "$reset" "$cases/reset_sum_mismatch.log"
expect_refusal "seq_reset.sh refuses a garbled case line"      "$reset" "$cases/reset_garbled_case.log"
expect_refusal "seq_reset.sh refuses a missing log"            "$reset" "$cases/no_such.log"

# ---- 2. the logic fault, on copies of the tree
patch_file=$root/tests/faults/seq_logic.patch
if head -n 1 "$patch_file" 2>/dev/null | grep -q '^Deliberate test bug'; then
  ok "seq_logic.patch says first that it is a deliberate test bug"
else
  bad "seq_logic.patch does not open with 'Deliberate test bug'"
fi

# copy what seq_bench.sh compiles; returns non-zero where a file is missing
copy_tree() {         # DIR
  rm -rf "$1"
  mkdir -p "$1/rtl" "$1/model" "$1/benches/seq" &&
  cp "$root/rtl/ldo_seq.sv" "$1/rtl/" &&
  cp "$root/model/ldo_model.sv" "$root/model/ldo_model_params.svh" "$1/model/" &&
  cp "$root/benches/seq/tb_seq_bench.sv" "$root/benches/seq/clock_waits.svh" "$root/benches/seq/seq_bench.sh" "$1/benches/seq/"
}

# runs seq_bench.sh in a copy; prints the figure's value, or nothing where
# the run gave no figure
bench_failures() {    # DIR
  local out
  out=$(SIGNOFF_DIR="$1/run" bash "$1/benches/seq/seq_bench.sh" 2>/dev/null) || return 0
  sed -n 's/^failures = \([0-9]\+\)$/\1/p' <<< "$out"
}

# the names of the failed checks in a copy's log, sorted
failed_names() {      # DIR
  sed -n 's/^FAIL  \(.*\)  (.*$/\1/p' "$1/run/tb_seq_bench.log" | sort -u
}

clean=""
if copy_tree "$work/clean" 2>/dev/null; then
  clean=$(bench_failures "$work/clean")
  if [ -n "$clean" ]; then ok "seq_bench runs on the unpatched copy (failures = $clean)"
  else bad "seq_bench gives no figure on the unpatched copy (log $work/clean/run/tb_seq_bench.log)"; fi
else
  bad "seq_bench on the unpatched copy: rtl/ldo_seq.sv, model/ldo_model.sv or model/ldo_model_params.svh missing"
fi

# caught: the patched run fails a check that the unpatched run passes, so a
# listed miss of the unpatched design does not count as catching the fault
if copy_tree "$work/patched" 2>/dev/null \
   && (cd "$work/patched" && patch -p1 --quiet --no-backup-if-mismatch < "$patch_file"); then
  n=$(bench_failures "$work/patched")
  if [ -n "$n" ] && [ -n "$clean" ]; then
    new_fails=$(comm -13 <(failed_names "$work/clean") <(failed_names "$work/patched") | wc -l)
    if [ "$n" -ge 1 ] && [ "$new_fails" -ge 1 ]; then
      ok "seq_bench catches seq_logic.patch (failures = $n, $new_fails checks that pass unpatched)"
    else
      bad "seq_bench misses seq_logic.patch (failures = $n, $new_fails checks that pass unpatched)"
    fi
  else
    bad "seq_bench on the patched copy: no figure, or none unpatched to compare (log $work/patched/run/tb_seq_bench.log)"
  fi
else
  bad "seq_bench on the patched copy: the tree is incomplete or the patch does not apply"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
