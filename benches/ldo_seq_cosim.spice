* -----------------------------------------------------------------------------
* ldo_seq_cosim.spice  ldo_seq RTL co-simulated behind kit buffers
* -----------------------------------------------------------------------------
* Needs from the deck: .param vdd (logic supply, V), the sky130 models, and
* the sky130_fd_sc_hd cell netlists. $ROOT is the project root; the RTL image
* is built by: make -f rtl/seq.mk seq-build

.subckt ldo_seq_cosim VDD VSS CLK RST_N EN PG EN_BIAS EN_AMP EN_PASS READY FAULT

* input bridges
* One threshold at vdd/2: a band between in_low and in_high gives x, and a
* 0->x->1 clock is two posedges to Verilog.
ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(PG VSS)]
+ [clk_d rst_n_d en_d pg_d] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* sequencer RTL
* Vectors follow the module's port order: ins, then outs.
asequencer [clk_d rst_n_d en_d pg_d]
+ [bias_d amp_d pass_d ready_d fault_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/ldo_seq.vvp"] delay=10p

* output bridges
* Fast ideal edges; the kit buffers below shape them.
aoutputs [bias_d amp_d pass_d ready_d fault_d]
+ [bias_a amp_a pass_a ready_a fault_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=50p t_fall=50p

* output buffers (A VGND VNB VPB VPWR X)
xbias  bias_a  VSS VSS VDD VDD EN_BIAS sky130_fd_sc_hd__buf_2
xamp   amp_a   VSS VSS VDD VDD EN_AMP  sky130_fd_sc_hd__buf_2
xpass  pass_a  VSS VSS VDD VDD EN_PASS sky130_fd_sc_hd__buf_2
xready ready_a VSS VSS VDD VDD READY   sky130_fd_sc_hd__buf_2
xfault fault_a VSS VSS VDD VDD FAULT   sky130_fd_sc_hd__buf_2

.ends ldo_seq_cosim
