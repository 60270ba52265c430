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

.PHONY: seq-build seq-test seq-cosim seq-clean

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

# the co-simulation wrapper alone in ngspice (benches/seq/seq_cosim.sp)
# The deck and the wrapper are copied into build/seq_cosim with $$ROOT and
# the kit's paths written in, as signoff does for the macro's decks; the
# log's closing count, its last "N passed, M failed" line (ngspice writes a
# note after it), must read "4 passed, 0 failed": the deck's four checks.
PDK_ROOT ?= /opt/pdk
NGSPICE  ?= ngspice
SEQ_COSIM := $(SEQ_BUILD)/seq_cosim

seq-cosim: $(SEQ_BUILD)/ldo_seq.vvp
	@rm -rf $(SEQ_COSIM) && mkdir -p $(SEQ_COSIM)
	@printf '%s\n' 'set ngbehavior=hsa' 'set ng_nomodcheck' > $(SEQ_COSIM)/.spiceinit
	@printf '%s\n' '* kit models and cells for seq_cosim.sp' \
	  '.lib $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice tt' \
	  '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice' \
	  > $(SEQ_COSIM)/header.spice
	@sed 's|\$$ROOT|$(SEQ_ROOT)|g' $(SEQ_ROOT)/benches/ldo_seq_cosim.spice > $(SEQ_COSIM)/ldo_seq_cosim.spice
	@cp $(SEQ_ROOT)/benches/seq/seq_cosim.sp $(SEQ_COSIM)/
	@cd $(SEQ_COSIM) && $(NGSPICE) -b seq_cosim.sp > seq_cosim.log 2>&1; \
	  grep -E '^(PASS|FAIL)  |^  ' $(SEQ_COSIM)/seq_cosim.log; \
	  summary=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' $(SEQ_COSIM)/seq_cosim.log | tail -n 1); \
	  echo "$${summary:-seq_cosim.sp wrote no closing count}"; \
	  [ "$$summary" = "4 passed, 0 failed" ]

seq-clean:
	rm -f $(SEQ_BUILD)/ldo_seq.vvp $(SEQ_BUILD)/tb_ldo_seq.vvp \
	      $(SEQ_BUILD)/tb_ldo_seq.log
	rm -rf $(SEQ_COSIM)

.DEFAULT_GOAL := $(SEQ_SAVED_GOAL)
