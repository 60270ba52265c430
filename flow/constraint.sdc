# ------------------------------------------------------------------------------
# flow/constraint.sdc  timing of ldo_seq: 10 MHz clock, 5% derate
# ------------------------------------------------------------------------------
current_design ldo_seq

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
# bench clock source: 0.1 ns of jitter either way
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% on every cell and net delay, early paths faster and late paths slower,
# at both corners that the flow loads
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# every input is driven by a kit buffer (the bench's or the analog's)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# rst_n, en, pg and test are asynchronous: they may change at any point of
# the clock, and each enters through a two-flop synchroniser (rst_n and en
# also clear flops directly, which is their purpose). Their arrival has no
# bound to check against clk, so they are referenced to the clock edge and
# their paths are false; the synchronised copies inside are timed as usual.
set async_inputs [get_ports {rst_n en pg test}]
set_input_delay 0.0 -clock clk $async_inputs
set_false_path -from $async_inputs

# The trim pins are static: driven and steady before en rises, and sampled
# with no synchroniser by the latch on the edge that starts a wake-up, two
# edges or more after en rises. They are timed as inputs that change at the
# clock edge, so setup is checked against one period (tighter than the two
# they have) and hold as for any synchronous input; the hold repair may add
# a delay buffer on them.
set static_inputs [get_ports {trim_vout[*] trim_uv[*] trim_ov[*]}]
set_input_delay 0.0 -clock clk $static_inputs

# Outputs (enables, ready, fault and the trim select lines) are flop outputs
# into the analog macro's input buffers, which use them with no clock: the
# bound is that they settle within 80% of the cycle after the edge (20 ns
# left to the receiver), and a minimum of 0 ns.
set out_ports [all_outputs]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $out_ports
set_output_delay -min 0.0 -clock clk $out_ports
# a kit buffer's input (~2.4 fF) and the run to the analog block
set_load 0.02 $out_ports
