* ------------------------------------------------------------------------------
* ldo_bias.spice  buffered bias mirrors with bias-present flag
* ------------------------------------------------------------------------------
* All currents are mirrored from IBIAS (no self-biased loop, no start-up
* circuit). Unit sink: nfet W=1 L=4 at 250 nA; unit source: pfet W=2 L=4 at
* 250 nA. NB and PB are driven by two regulation loops through isolation
* resistors; as drawn, the lines settle to 1 mV within 1.42 to 1.67 us of
* EN_BIAS (bias_wake bench on the extraction, four corners).
* Hazard: IBIAS sits at 1.04-1.33 V; the reference needs that compliance.
* BIAS_OK rises only with IBIAS above about 60% of nominal.

.subckt ldo_bias VIN VSS IBIAS EN_BIAS BIAS_OK NB PB

* enable complement
XMdisable_p disable EN_BIAS VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdisable_n disable EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- NB loop ----
* reference: two units, drain near 1.2 V like the loads
XMreference_a IBIAS nb_core VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreference_b IBIAS nb_core VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt follower: lower IBIAS compliance, fast wake-up
XMfollower VIN IBIAS nb_core VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* follower bias: one unit
XMfollower_bias nb_core nb_core VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole, 88 fF: 55 deg at ff_hot, 58-61 deg elsewhere (double
* injection at the follower gate); with 20 fF it had 36 deg at ff_hot
XCreference IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* isolation: 108 k x 0.45 pF of gates, hides the line from nb_core at the
* 4.4-5.6 MHz crossover; behind 54 k the loop had 50 deg at ff_hot
XRnb nb_core NB VSS sky130_fd_pr__res_high_po w=0.35 l=108

* ---- PB loop ----
* reference sinks: two units, 500 nA
XMpb_sink_a pb_drain nb_core VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb_sink_b pb_drain nb_core VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference: two units, drain near VIN-0.9 V like the loads
XMpb_reference_a pb_drain pb_core VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb_reference_b pb_drain pb_core VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* error stage: 60 nA, drain to a mirror
XMpb_error pb_drive pb_drain VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb_mirror_in pb_drive pb_drive VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down: 4x mirror, strong on wake-up
XMpb_pull_a pb_core pb_drive VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb_pull_b pb_core pb_drive VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb_pull_c pb_core pb_drive VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb_pull_d pb_core pb_drive VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-up bias: one unit
XMpb_pull_up pb_core pb_core VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Miller cap, 167 fF, with zero resistor, 400 k: 69 deg at ff_hot, 79-95
* deg elsewhere (double injection at the error gate). Hazard: pb_core is high
* impedance (one diode), so the load pole is low and needs this zero; a cap
* to ground would have to slew 0.9 V on wake-up, this one moves only 0.2 V
XCpb_miller pb_core pb_zero sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XRpb_zero pb_zero pb_drain VSS sky130_fd_pr__res_high_po w=0.35 l=400
* isolation: 108 k x 0.8 pF of gates; the step overshoot follows this more
* than the margin: behind 54 k, 23% at ff_hot with 59 deg
XRpb pb_core PB VSS sky130_fd_pr__res_high_po w=0.35 l=108

* ---- bias-present detector ----
* one unit source against four degenerated unit sinks; trips where
* I_unit * R = n*UT*ln(4), about 150 nA per unit (57-63 % of nominal)
XMsense_source sense PB VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsense_sink_a sense NB sense_tail VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_sink_b sense NB sense_tail VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_sink_c sense NB sense_tail VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_sink_d sense NB sense_tail VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 370 k: sets the trip current
XRsense sense_tail VSS VSS sky130_fd_pr__res_high_po w=0.35 l=400

* ---- dummies ----
* shorted dummies at both ends of each matched stack as drawn: gate, source,
* drain and body on the rail, so every unit has a neighbour of its own kind
XMdummy_nb_a VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdummy_nb_b VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdummy_pb_a VIN VIN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdummy_pb_b VIN VIN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdummy_pull_a VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdummy_pull_b VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- flag: EN_BIAS and sense ----
* nand
XMflag_nand_pa flag_inverted EN_BIAS VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflag_nand_pb flag_inverted sense VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMflag_nand_na flag_inverted EN_BIAS flag_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long L: sense sits mid-rail near the trip
XMflag_nand_nb flag_stack sense VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output: 20 fF of gates
XMflag_out_p BIAS_OK flag_inverted VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMflag_out_n BIAS_OK flag_inverted VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- power-down switches ----
* L=0.5 throughout: low leakage when off
XMoff_ibias IBIAS disable VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_nb_core nb_core disable VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_nb NB disable VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_pb_drain pb_drain EN_BIAS VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_pb_core pb_core EN_BIAS VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_pb PB EN_BIAS VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff_sense sense disable VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ldo_bias
