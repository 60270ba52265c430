# -----------------------------------------------------------------------------
# seq.mk  build and test the ldo_seq sequencer
# -----------------------------------------------------------------------------
# Included by the top Makefile, or run alone: make -f rtl/seq.mk seq-test
# Every output goes under build/.

SEQ_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SEQ_BUILD := $(SEQ_ROOT)/build
SEQ_RTL   := $(SEQ_ROOT)/rtl/ldo_seq.sv
SEQ_TB    := $(SEQ_ROOT)/tests/seq/tb_ldo_seq.sv

IVERILOG ?= iverilog
VVP      ?= vvp

# keep the includer's default goal
SEQ_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: seq-build seq-test seq-clean

# d_cosim image
# ngspice loads it with simulation="ivlng" sim_args=["<path>.vvp"]; the
# design must be the only root module, its ports become the bridge vectors.
seq-build: $(SEQ_BUILD)/ldo_seq.vvp

$(SEQ_BUILD)/ldo_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -s ldo_seq -o $@ $<

# self-checking test
# vvp -N exits 1 on the test's $stop(0); the last line must also
# read "N passed, 0 failed".
seq-test: $(SEQ_BUILD)/tb_ldo_seq.vvp
	@$(VVP) -N $< > $(SEQ_BUILD)/tb_ldo_seq.log; status=$$?; \
	  cat $(SEQ_BUILD)/tb_ldo_seq.log; \
	  tail -n 1 $(SEQ_BUILD)/tb_ldo_seq.log \
	    | grep -Eq '^[0-9]+ passed, 0 failed$$' && exit $$status; exit 1

$(SEQ_BUILD)/tb_ldo_seq.vvp: $(SEQ_RTL) $(SEQ_TB) $(SEQ_ROOT)/benches/seq/clock_waits.svh
	@mkdir -p $(SEQ_BUILD)
	$(IVERILOG) -g2012 -Wall -I $(SEQ_ROOT)/benches/seq -s tb_ldo_seq -o $@ $(SEQ_RTL) $(SEQ_TB)

seq-clean:
	rm -f $(SEQ_BUILD)/ldo_seq.vvp $(SEQ_BUILD)/tb_ldo_seq.vvp \
	      $(SEQ_BUILD)/tb_ldo_seq.log

.DEFAULT_GOAL := $(SEQ_SAVED_GOAL)
