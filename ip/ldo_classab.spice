* ------------------------------------------------------------------------------
* ldo_classab.spice  floating class-AB control with Vds-matched replicas
* ------------------------------------------------------------------------------
* Translinear loops: Vsg(MP) + Vsg(MFP) = Vsg(MRP) + Vsg(MRFP) and
* Vgs(MN) + Vgs(MFN) = Vgs(MRN) + Vgs(MRFN), so the pass quiescent current is
* a fixed multiple of the 250 nA replica current whatever VIN: MP is 48
* times MRP's width and MN 40 times MRN's, times the floating pair's width
* over its current against the replicas' (about 11 uA at tt).
* MRP's drain is held at a copy of VOUT, so it sees the pass device's Vds at
* every supply: at L = 0.15 um DIBL would otherwise move the quiescent current
* with VIN. Its current is turned around twice before it reaches VBFP, because
* VBFP sits above VOUT at ff, 85 C and 1.98 V.
* While RELEASE is low the gates are clamped to the rails, and the floating
* pair's drains are held open, or it would conduct between the clamps. Its
* gates stay biased, so it conducts at once on release.

.subckt ldo_classab VIN VSS GP GN VOUT EN_AMP RELEASE NB PB

* enable gating of the bias lines
XIP  ENB  EN_AMP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN  ENB  EN_AMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPBN PB   EN_AMP PBA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBP PB   ENB    PBA VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBU PBA  EN_AMP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBN NB   EN_AMP NBA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBP NB   ENB    NBA VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBD NBA  ENB    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release complement; L = 0.5 um, as 0.15 um leaked 50 nA at ff, 85 C
XRLP RLB  RELEASE VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLN RLB  RELEASE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* floating pair: six copies of the PMOS replica and five of the NMOS unit,
* 2.5 uA from the amplifier; lvt so that both stacks fit under 1.62 V at
* -40 C. L = 0.5 um: the wider pair moves the early step current between the
* gates faster than at L = 1 um. Five NMOS, not six: the NMOS replica's
* composite below runs a little weaker than one unit, and a sixth copy put
* the pass current 0.14 uA higher at tt with the split between MFP and MFN
* moved towards MFN
XMFP1 FPD VBFP GP  VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP2 FPD VBFP GP  VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP3 FPD VBFP GP  VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP4 FPD VBFP GP  VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP5 FPD VBFP GP  VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP6 FPD VBFP GP  VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN1 FND VBFN GN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN2 FND VBFN GN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN3 FND VBFN GN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN4 FND VBFN GN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN5 FND VBFN GN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS stack: replica of MP, one finger of 10 um like each of MP's 48, so
* the ratio is 48 by width and by fingers (MP's fingers were 12 um until it
* was drawn; MP keeps its 480 um and the quiescent current its value); its
* cascode; replica of MFP
XIA  AP   PBA  VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFP VSS  VBFP AP  VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP  DP   AP   VIN VIN sky130_fd_pr__pfet_01v8 W=10 L=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP  SP   VCP  DP  VIN sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* MRP's current into VBFP: lvt sense mirror well below the VOUT copy, then a
* unit PMOS mirror; VBFP balances it against one unit sink
XSP0 SP   SP   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP1 QP   SP   VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQP0 QP   QP   VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQP1 VBFP QP   VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIEP VBFP NBA  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy of VOUT minus one cascode Vsg, for the cascode gate: half the
* cascode's width at half its current (an L = 8 um half unit)
XDP  VCP  VCP  VOUT VIN sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5 ad=0.73 as=0.73 pd=5.6 ps=5.6
XIDP VCP  NBA  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS stack: replica of MN (1 of its 40 fingers), its cascode, replica of MFN
XIB  BN   NBA  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MFN's replica as two parallel pairs of units in series: the unit's W/L at
* four times its area, so its threshold mismatch, which moves the pass
* current as exp(dVt/nUT), is half that of one unit
XRFN1 VIN   VBFN RFNA VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFN2 RFNA  VBFN BN   VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFN3 VIN   VBFN RFNB VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFN4 RFNB  VBFN BN   VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN  DN   BN   VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCN  VBFN VCN  DN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIEN VBFN PBA  VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy of VOUT plus one cascode Vgs, at half width and half current
XDN  VCN  VCN  VOUT VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIDN VCN  PBA  VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* floating pair's drains: open while the gates are clamped; in the drains,
* so their resistance does not enter the translinear loops. Transmission
* gates with an lvt NMOS: at ss, -40 C a plain pair of W = 2 and 4 um barely
* conducted with GN near 1 V, and the sink step rose from 123 to 170 mV
XSPN FPD  RELEASE GN  VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSPP FPD  RLB     GN  VIN sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSNN FND  RELEASE GP  VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNP FND  RLB     GP  VIN sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate filters: keep GP and GN from pumping the floating gates
XCFP VBFP VIN sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCFN VBFN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* MRN's drain held for the first microsecond of a source step: the falling
* VOUT copy would otherwise pinch XCN and lift VBFN against the step. 0.2 pF
* took 3.0 mV off the source step at ff, 85 C on the schematic and left the
* sink step as it was; 0.5 pF took no more
XCDN DN   VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* floating pair's gates at rest while the amplifier is off; MRP's gate too,
* or it passes 25 nA through the sense mirrors in power-down
XOFP VBFP EN_AMP  VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOFA AP   EN_AMP  VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOFN VBFN ENB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends ldo_classab
