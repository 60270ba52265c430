# -----------------------------------------------------------------------------
# seq_benches.mk  the sequencer's logic benches and their tests
# -----------------------------------------------------------------------------
# Included by the top Makefile, or run alone from the project's root:
#   make -f benches/seq/seq_benches.mk seq-bench-test
# seq-bench   the bench around the real-number model; prints "failures = N",
#             fails unless N is 0 (log in build/seq/tb_seq_bench.log)
# seq-reset   the reset bench on ldo_seq alone; prints "unknown_outputs = N",
#             fails unless N is 0 (log in build/seq/tb_seq_reset.log)
# seq-bench-test  the scripts on made-up logs, and seq_bench with and without
#             tests/faults/seq_logic.patch on copies under build/seq_benches

SEQB_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

# keep the includer's default goal
SEQB_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: seq-bench seq-reset seq-bench-test

seq-bench:
	@out=$$(env -u SIGNOFF_DIR bash $(SEQB_ROOT)/benches/seq/seq_bench.sh) || exit 1; \
	  echo "$$out"; [ "$$out" = "failures = 0" ]

seq-reset:
	@out=$$(env -u SIGNOFF_DIR bash $(SEQB_ROOT)/benches/seq/seq_reset.sh) || exit 1; \
	  echo "$$out"; [ "$$out" = "unknown_outputs = 0" ]

seq-bench-test:
	@bash $(SEQB_ROOT)/tests/seq_benches/run.sh

.DEFAULT_GOAL := $(SEQB_SAVED_GOAL)
