* ------------------------------------------------------------------------------
* ldo_pg.spice  power-good window comparator with hysteresis
* ------------------------------------------------------------------------------
* PG = (UV > VREF) and (OV < VREF) and EN_AMP and BIAS_OK, and held low for
* about 3 us after RELEASE rises.
* Taps UV = 105/147 VOUT, OV = 92/147 VOUT: trips at 93.3 % and 106.5 % of 0.9 V.
* Hysteresis only while a comparator reports bad, so the rising trip sits
* about 1 % inside the window and the falling trip stays on the nominal one.
* Supply current: 2 x (250 nA tail + about 125 nA second stage) = 0.75 uA enabled.
* Known limitation: VOUT is judged against 1.5 x VREF; a wrong VREF is not seen.
* NB is not used (no sink needed); the pin stays on the bias bus.

* comparator
* GOOD high while PLUS > MINUS; threshold +6 mV while GOOD is low
.subckt ldo_pg_comparator VIN VSS PLUS MINUS PB ENABLE ENABLE_BAR GOOD

* tail current
XMtail_switch tail_supply ENABLE_BAR VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail tail PB tail_supply VIN sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit source of the bias: 250 nA

* input pair
* lvt: CM 0.6 V at 1.62 V, -40 C; W*L = 144 um2: sigma(dVt) 1.3 mV
* (W*L = 64 um2 left the trips 2.9 sigma inside the window in 200 samples)
XMplus diode PLUS tail tail sky130_fd_pr__pfet_01v8_lvt W=24 L=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMminus stage1 MINUS tail tail sky130_fd_pr__pfet_01v8_lvt W=24 L=6 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* W/L 4: gm/I ~ 19 /V at 125 nA (moderate inversion)
* own n-well on the tail: with the well on VIN, the gates' capacitance to the
* channel coupled VIN into the UV and OV taps and the ladder; this pair on a VIN
* well gave 17.0 to 20.3 dB of supply rejection at 100 kHz, on the tail 30.1 to
* 34.9 dB (four corners)
* drawn as four 6 x 6 um units a side, common centroid in two rows
XMpair_dummy tail tail tail tail sky130_fd_pr__pfet_01v8_lvt W=6 L=6 nf=1 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* shorted dummies at both ends of both rows, on the tail

* mirror load
* ten units a side; W*L = 40 um2: sigma(dVt) 0.8 mV
* mult=10 with m=10: kit mismatch of ten averaged units
XMdiode diode diode VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmirror stage1 diode VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMmirror_dummy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* shorted dummies at both ends of the drawn row, on VSS

* hysteresis
* one unit on while bad: ratio 1.1, ln(1.1)/(gm/I) ~ 6 mV
XMhysteresis_switch stage1 bad hysteresis VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhysteresis_unit hysteresis diode VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* hazard: a switch at the source end kicks the diode node and the
* comparator relaxes at the trip; keep it at the drain end

* regenerative kick
* GOOD edge pushes stage1 the same way; beats the switch gate kick
XCkick GOOD stage1 sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5
* 4.5 fF: about 0.15 V on the 45 fF that stage1 had with the 64 um2 pair;
* stage1 carries more with the 144 um2 pair and ten-unit mirror (not
* re-measured), and pg_clean_edges still holds in 200 samples at tt

* second stage
XMstage2_switch stage2_supply ENABLE_BAR VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMstage2_load stage2 PB stage2_supply VIN sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half a unit (L = 8 um), about 125 nA: enough for the Schmitt trigger, and
* 0.25 uA less from VIN for both comparators (iq at tt 19.58 to 19.33 uA)
XMstage2 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* W/L 0.75: small gate cap on stage1

* reset while disabled: stage1 low, stage2 high, GOOD low
XMreset_stage1 stage1 ENABLE_BAR VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMreset_stage2 stage2 ENABLE VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output Schmitt trigger
* clean GOOD edge from the slow stage2 slew; long L limits crowbar
XMgood_p1 good_p_stack stage2 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgood_p2 GOOD stage2 good_p_stack VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgood_p_feedback good_p_stack GOOD VSS VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgood_n1 good_n_stack stage2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgood_n2 GOOD stage2 good_n_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgood_n_feedback good_n_stack GOOD VIN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hysteresis switch drive
XMbad_p bad GOOD VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbad_n bad GOOD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ldo_pg_comparator

* power-good block
.subckt ldo_pg VIN VSS UV OV VREF EN_AMP BIAS_OK PG NB PB RELEASE

* enable: NAND2 and inverter
XMenable_bar_p1 enable_bar EN_AMP VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMenable_bar_p2 enable_bar BIAS_OK VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMenable_bar_n1 enable_bar EN_AMP enable_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMenable_bar_n2 enable_stack BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMenable_p enable enable_bar VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMenable_n enable enable_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* undervoltage: good while UV > VREF
Xundervoltage VIN VSS UV VREF PB enable enable_bar uv_good ldo_pg_comparator
* overvoltage: good while VREF > OV
Xovervoltage VIN VSS VREF OV PB enable enable_bar ov_good ldo_pg_comparator

* start-up blanking: PG held low from RELEASE rising until settled
* The output crosses the whole window within about 0.2 us after release (from
* a termination to 1.8 V), faster than the comparators, whose race then gave
* PG pulses below 92%. A PB-mirrored charge of settle's capacitor times it;
* it is discharged at once when RELEASE falls, and takes no current while
* RELEASE is low or once settled has charged.
XMrelease_bar_p release_bar RELEASE VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrelease_bar_n release_bar RELEASE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsettle_source settle_supply PB VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* an eighth of a bias unit: 2.9 us to the trigger at tt as drawn
XMsettle_switch settle release_bar settle_supply VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsettle_reset settle release_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCsettle settle VSS sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6
* 66 fF, and about 25 fF of the node's wiring as drawn; a MIM, not a gate,
* so that the time holds over process
* Schmitt trigger on the slow ramp: settled_bar falls once settle is high
XMsettled_p1 settled_p_stack settle VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsettled_p2 settled_bar settle settled_p_stack VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsettled_p_feedback settled_p_stack settled_bar VSS VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsettled_n1 settled_n_stack settle VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsettled_n2 settled_bar settle settled_n_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsettled_n_feedback settled_n_stack settled_bar VIN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* blank_bar low while released and not yet settled: NAND2
XMblank_bar_p1 blank_bar RELEASE VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMblank_bar_p2 blank_bar settled_bar VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMblank_bar_n1 blank_bar RELEASE blank_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMblank_bar_n2 blank_stack settled_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output: NAND4 and inverter
XMpg_bar_p1 pg_bar uv_good VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpg_bar_p2 pg_bar ov_good VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpg_bar_p3 pg_bar enable VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpg_bar_p4 pg_bar blank_bar VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpg_bar_n1 pg_bar uv_good pg_stack1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpg_bar_n2 pg_stack1 ov_good pg_stack2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpg_bar_n3 pg_stack2 enable pg_stack3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpg_bar_n4 pg_stack3 blank_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpg_p PG pg_bar VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpg_n PG pg_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L=0.25: W=1 L=0.15 leaked 52 nA at ff_hot
.ends ldo_pg
