* -----------------------------------------------------------------------------
* ldo_seq_cosim.spice  ldo_seq RTL co-simulated behind kit buffers
* -----------------------------------------------------------------------------
* Needs from the deck: .param vdd (logic supply, V), the sky130 models, and
* the sky130_fd_sc_hd cell netlists. $ROOT is the project root; the RTL image
* is built by: make -f rtl/seq.mk seq-build

.subckt ldo_seq_cosim VDD VSS CLK RST_N EN PG TEST
+ TV0 TV1 TV2 TV3 TV4 TV5 TU0 TU1 TU2 TO0 TO1 TO2
+ EN_BIAS EN_AMP EN_PASS READY FAULT
+ SVF0 SVF1 SVF2 SVF3 SVF4 SVF5 SVF6 SVF7
+ SVC0 SVC1 SVC2 SVC3 SVC4 SVC5 SVC6 SVC7
+ SUV0 SUV1 SUV2 SUV3 SUV4 SUV5 SUV6 SUV7
+ SOV0 SOV1 SOV2 SOV3 SOV4 SOV5 SOV6 SOV7

* input bridges
* One threshold at vdd/2: a band between in_low and in_high gives x, and a
* 0->x->1 clock is two posedges to Verilog.
ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(PG VSS) %vd(TEST VSS)
+ %vd(TV5 VSS) %vd(TV4 VSS) %vd(TV3 VSS) %vd(TV2 VSS) %vd(TV1 VSS) %vd(TV0 VSS)
+ %vd(TU2 VSS) %vd(TU1 VSS) %vd(TU0 VSS) %vd(TO2 VSS) %vd(TO1 VSS) %vd(TO0 VSS)]
+ [clk_d rst_n_d en_d pg_d test_d tv5_d tv4_d tv3_d tv2_d tv1_d tv0_d
+ tu2_d tu1_d tu0_d to2_d to1_d to0_d] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* sequencer RTL
* Vectors follow the module's port order, ins then outs, and each bus
* enters most significant bit first (the Icarus shim's order).
asequencer [clk_d rst_n_d en_d pg_d test_d tv5_d tv4_d tv3_d tv2_d tv1_d tv0_d
+ tu2_d tu1_d tu0_d to2_d to1_d to0_d]
+ [bias_d amp_d pass_d ready_d fault_d
+ svf7_d svf6_d svf5_d svf4_d svf3_d svf2_d svf1_d svf0_d
+ svc7_d svc6_d svc5_d svc4_d svc3_d svc2_d svc1_d svc0_d
+ suv7_d suv6_d suv5_d suv4_d suv3_d suv2_d suv1_d suv0_d
+ sov7_d sov6_d sov5_d sov4_d sov3_d sov2_d sov1_d sov0_d] seq_rtl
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

* trim select lines
* No kit buffer: the lines are static while the macro regulates (they move
* only as a wake-up starts and after a power-down) and drive selector gates
* alone, so the bridge drives them straight; 32 more buffers would slow
* every macro bench. 1 ns edges: no line moves while the loop runs, so the
* edge sets only the simulator's time step there.
aselect [svf0_d svf1_d svf2_d svf3_d svf4_d svf5_d svf6_d svf7_d
+ svc0_d svc1_d svc2_d svc3_d svc4_d svc5_d svc6_d svc7_d
+ suv0_d suv1_d suv2_d suv3_d suv4_d suv5_d suv6_d suv7_d
+ sov0_d sov1_d sov2_d sov3_d sov4_d sov5_d sov6_d sov7_d]
+ [SVF0 SVF1 SVF2 SVF3 SVF4 SVF5 SVF6 SVF7
+ SVC0 SVC1 SVC2 SVC3 SVC4 SVC5 SVC6 SVC7
+ SUV0 SUV1 SUV2 SUV3 SUV4 SUV5 SUV6 SUV7
+ SOV0 SOV1 SOV2 SOV3 SOV4 SOV5 SOV6 SOV7] seq_select
.model seq_select dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=1n t_fall=1n

.ends ldo_seq_cosim
