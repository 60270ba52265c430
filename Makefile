# ------------------------------------------------------------------------------
# Makefile  build, typical-corner run and tests of the regulator macro
# ------------------------------------------------------------------------------
SIGNOFF ?= signoff
PYTHON  ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit measure-test seq-figure-test signoff ladder-check lef-check review-runs crossings step-mismatch pg-mismatch trim-range trim-test plots layout clean-build
all: seq-build ladder-check layout

include rtl/seq.mk
include flow/flow.mk
include benches/seq/seq_benches.mk
include model/model.mk

# the output divider and the benches' drive of its trim lines are generated;
# the committed files must match their scripts, and the divider's selector
# comment gives the measured leakage, not a placeholder
ladder-check:
	@$(PYTHON) ip/ldo_ladder.py | cmp -s - ip/ldo_ladder.spice || \
	  { echo "ip/ldo_ladder.spice differs from ip/ldo_ladder.py's output"; exit 1; }
	@! grep -n "LEAKAGE" ip/ldo_ladder.spice || \
	  { echo "ip/ldo_ladder.spice still holds the leakage placeholder"; exit 1; }
	@$(PYTHON) benches/trim_lines.py | cmp -s - benches/trim_lines.inc || \
	  { echo "benches/trim_lines.inc differs from benches/trim_lines.py's output"; exit 1; }

# the drawn leaves: each script in layout/ runs in Magic from build/layout/CELL,
# saves every cell that it makes and writes CELL.gds and CELL.lef there; always
# remade, since a planted fault patches a script; the assembly ldo_top last,
# since it reads the leaves' GDS
LAYOUT_CELLS := $(filter-out ldo_top,$(sort $(basename $(notdir $(wildcard layout/*.tcl))))) ldo_top
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@for cell in $(LAYOUT_CELLS); do \
	  rm -rf build/layout/$$cell && mkdir -p build/layout/$$cell && \
	  (cd build/layout/$$cell && $(MAGIC) ../../../layout/$$cell.tcl < /dev/null > magic.log 2>&1) \
	    || { tail -n 20 build/layout/$$cell/magic.log; exit 1; }; \
	  grep -q "^$$cell: " build/layout/$$cell/magic.log || { tail -n 20 build/layout/$$cell/magic.log; exit 1; }; \
	  grep "^$$cell: " build/layout/$$cell/magic.log; \
	done

# the macro's LEF pins against ldo_top's ports: the known cases, then the LEF
# that make layout wrote (missing, it fails)
lef-check:
	$(PYTHON) tests/lef_pins.py --cases tests/cases/lef
	$(PYTHON) tests/lef_pins.py build/layout/ldo_top/ldo_top.lef ip/ldo_top.spice

# the whole macro doing its job at the typical corner
sim: all
	$(SIGNOFF) sim signoff/ldo.toml function --corner tt

unit: seq-test seq-figure-test measure-test flow-test seq-bench-test model-test lef-check trim-test

# the sequencer test's figure: a known count, and a log with no closing line
seq-figure-test:
	@bash tests/seq/failures.sh tests/cases/seq/two_failed.log | grep -qx 'failures = 2' \
	  && echo "pass  failures.sh reads 2 failures" || { echo "FAIL  failures.sh misread a log"; exit 1; }
	@if bash tests/seq/failures.sh tests/cases/seq/no_summary.log > /dev/null 2>&1; then \
	  echo "FAIL  failures.sh accepted a log with no closing line"; exit 1; \
	else echo "pass  failures.sh refuses a log with no closing line"; fi

measure-test:
	$(PYTHON) tests/measure_cases.py

# every configuration at once, each into its own log, so that the small ones
# fill the cores that the macro's serial steps (its faults, DRC and LVS)
# leave idle; the logs are printed in order, and any run that fails, or
# leaves no status, fails the target
SIGNOFF_LOGS := build/signoff-logs
signoff: all
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	    echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat $(SIGNOFF_LOGS)/$$name.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null)" = 0 ] || \
	    { echo "== $$config did not pass"; status=1; }; \
	done; exit $$status

test: all unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# recorded runs of the design review, outside CI; logs in build/review
review-runs: all
	@mkdir -p build/review
	-$(SIGNOFF) sim signoff/ldo.toml iq --corner tt --samples 0 --at vdd=1.62,1.98 > build/review/iq_vin_spread.log 2>&1
	-$(SIGNOFF) sim signoff/ldo.toml wakeup --corner tt,ss_cold,ff_hot,ff_hot_low --at iref=0 > build/review/wakeup_no_ibias.log 2>&1
	-$(SIGNOFF) sim signoff/ldo.toml wakeup --corner tt,ss_cold,ff_hot,ff_hot_low --at vref_v=0 > build/review/wakeup_no_vref.log 2>&1
	-$(SIGNOFF) sim signoff/ldo.toml vin_ramp --corner tt,ss_cold,ff_hot,ff_hot_low > build/review/vin_ramp.log 2>&1
	-$(SIGNOFF) sim signoff/ldo.toml wakeup --corner tt,ss_cold,ff_hot,ff_hot_low --at rewake_at=14u --at vterm=0,1.8 > build/review/wakeup_rewake.log 2>&1
	-$(SIGNOFF) sim signoff/ldo.toml wakeup --corner tt,ss_cold,ff_hot,ff_hot_low --at vterm=1.8 --at term_at=1u --at supply_at=1u --at en_at=4u > build/review/wakeup_rail_with_supplies.log 2>&1
	-$(SIGNOFF) sim signoff/ldo.toml wakeup --corner tt,ss_cold,ff_hot,ff_hot_low --at vterm=1.8 --at supply_at=0.5u --at supply_ramp=2u --at en_at=3u > build/review/wakeup_supply_ramp.log 2>&1
	-$(SIGNOFF) sim signoff/ldo.toml drivers --schematic --corner tt,ss_cold,ff_hot,ff_hot_low --at istep=10m,-10m > build/review/drivers.log 2>&1
	@tail -n 4 build/review/*.log

# crossings of the specified ranges, outside CI; logs in build/review
CROSSINGS := ss_hot_low,sf_hot_low,fs_hot_low,tt_hot_low,ff_cold_high,ss_cold_low_passives,ff_hot_high_passives,ss_hot_high
crossings: all
	@mkdir -p build/review
	-$(SIGNOFF) sim signoff/ldo_crossings.toml loadstep --corner $(CROSSINGS) --at istep=10m,-10m > build/review/crossings_loadstep.log 2>&1
	-$(SIGNOFF) sim signoff/ldo_crossings.toml loop --corner $(CROSSINGS) --at iload=0 > build/review/crossings_loop.log 2>&1
	-for bench in dcload iq inner_loops pgwin; do \
	  $(SIGNOFF) sim signoff/ldo_crossings.toml $$bench --corner $(CROSSINGS) > build/review/crossings_$$bench.log 2>&1; \
	done
	-$(SIGNOFF) sim signoff/ldo_crossings.toml wakeup --corner $(CROSSINGS) --at vterm=0,1.8 > build/review/crossings_wakeup.log 2>&1
	-$(SIGNOFF) sim signoff/ldo_crossings.toml wakeup --corner $(CROSSINGS) --at vterm=1.8 --at term_at=1u --at en_at=3u > build/review/crossings_wakeup_rail_first.log 2>&1
	-$(SIGNOFF) sim signoff/ldo_crossings.toml wakeup --corner $(CROSSINGS) --at vterm=1.8 --at term_at=1u --at supply_at=1u --at en_at=4u > build/review/crossings_wakeup_rail_with_supplies.log 2>&1
	@grep -h "^row\|Error" build/review/crossings_*.log

# both load steps with 30 mismatch samples at the worst corner, outside CI
step-mismatch: all
	@mkdir -p build/review
	-$(SIGNOFF) sim signoff/ldo.toml loadstep --corner ff_hot_low --samples 30 > build/review/step_mismatch.log 2>&1
	@grep "^row" build/review/step_mismatch.log

# the power-good trips with 200 mismatch samples at tt, outside CI
pg-mismatch: all
	@mkdir -p build/review
	-$(SIGNOFF) sim signoff/ldo.toml pgwin --corner tt --samples 200 > build/review/pg_mismatch.log 2>&1
	@grep "^row" build/review/pg_mismatch.log

# the trim code range against the untrimmed output level: 200 mismatch samples
# of benches/trim/untrimmed.sp at tt, outside CI; mean +- 4.5 sigma of the
# untrimmed centre must lie inside the codes' reach (benches/trim/range.py)
trim-range: all
	@mkdir -p build/review
	$(SIGNOFF) sim signoff/ldo.toml untrimmed --corner tt --samples 200 > build/review/trim_range.log 2>&1 \
	  || { tail -n 20 build/review/trim_range.log; exit 1; }
	$(PYTHON) benches/trim/range.py build/signoff/ldo.sim.untrimmed/spec/untrimmed --count 200

trim-test:
	$(PYTHON) tests/trim/test_range.py

# the datasheet's curves, from fresh bench runs; matplotlib in a venv under build/
PLOT_PYTHON := build/venv/bin/python
$(PLOT_PYTHON):
	$(PYTHON) -m venv build/venv
	$(PLOT_PYTHON) -m pip install -q matplotlib numpy

plots: all $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots/plots.py

clean-build:
	rm -rf build
