# ------------------------------------------------------------------------------
# flow/config.mk  ldo_seq through the stock OpenROAD flow (sky130hd, 10 MHz)
# DESIGN_CONFIG of $FLOW_HOME/Makefile; flow/seq_flow.sh runs it and points
# WORK_HOME under build/flow (or under $SIGNOFF_DIR).
# ------------------------------------------------------------------------------
# the project's root, from this file's place (DESIGN_CONFIG is an absolute path)
PROJECT_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = ldo_seq
export PLATFORM    = sky130hd

# the default front end (read_verilog -sv) takes the typedef enum and always_ff
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ldo_seq.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# Repair and time at both ends of the 1.62-1.98 V rail. Slow: ss, -40 C,
# 1.60 V, the kit's slowest view at or below the rail's 1.62 V minimum.
# Fast: ff, -40 C, 1.95 V, the fastest view at the 1.98 V maximum. On the
# routed netlist, the 100 C views of the same supplies left 0.15 ns more
# setup slack (ss) and 0.01 ns more hold slack (ff): the cold bounds both,
# and ff_n40C covers the analog ff_hot corner (85 C). Synthesis maps on the
# platform's tt view.
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.1 ns past zero, so that what routing and
# extraction change after the last repair (a few ps here) leaves it
# positive.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# A small die: synthesis gives 232 cells, 71 of them flops (2,820 um2),
# 44 of the flops being the trim latch and the registered select lines.
# With taps, clock buffers, the flow's port buffers and 15 hold buffers the
# routed design is 369 cells and 3,860 um2 in a 70 x 70 um core (4,723 um2
# of rows), 82% full, routed clean. The first floor, a 50 x 50 um core (57%
# full with 25 flops), is too small for them: the synthesised cells alone
# would fill 113% of it. 10 um on each side for the 54 pins. The core holds
# met4 and met5 strap pairs of the platform's grid (27 um pitch).
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.6

# two cores at most on a shared machine
export NUM_CORES = 2
