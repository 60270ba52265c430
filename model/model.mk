# -----------------------------------------------------------------------------
# model.mk  the real-number model: its parameters, its compile check, its tests
# -----------------------------------------------------------------------------
# Included by the top Makefile, or run alone: make -f model/model.mk model-test
# Every output goes under build/model.

MODEL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
MODEL_BUILD := $(MODEL_ROOT)/build/model
MODEL_RUN   := $(MODEL_BUILD)/params
MODEL_FIT   := $(MODEL_RUN)/spec/model/tt/ldo_model_params.svh
SIGNOFF     ?= signoff
PYTHON      ?= python3
IVERILOG    ?= iverilog

MODEL_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: model-params model-compile model-test

# The committed parameters are the model bench's fit at tt. The bench fails at
# tt while the committed file differs from its fit, after writing the fit, so
# the run's status is not looked at here: the fitted file must be there.
model-params:
	@mkdir -p $(MODEL_BUILD)
	-cd $(MODEL_ROOT) && $(SIGNOFF) sim signoff/ldo.toml model --corner tt -j 1 \
	  --out $(MODEL_RUN) > $(MODEL_BUILD)/params.log 2>&1
	@test -s $(MODEL_FIT) || { tail -n 5 $(MODEL_BUILD)/params.log; \
	  echo "model-params: the fit at tt wrote nothing; see $(MODEL_RUN)/spec/model/tt"; exit 1; }
	cp $(MODEL_FIT) $(MODEL_ROOT)/model/ldo_model_params.svh
	@echo "model/ldo_model_params.svh rewritten from $(MODEL_FIT)"

# the model and the sequencer compile with the committed parameters
model-compile:
	@mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -I $(MODEL_ROOT)/model -o $(MODEL_BUILD)/model_step.vvp \
	  $(MODEL_ROOT)/rtl/ldo_seq.sv $(MODEL_ROOT)/model/ldo_model.sv \
	  $(MODEL_ROOT)/benches/model/model_step.sv

# known answers of the fit and the comparison, and their refusals
model-test: model-compile
	$(PYTHON) $(MODEL_ROOT)/tests/model/test_model.py

.DEFAULT_GOAL := $(MODEL_SAVED_GOAL)
