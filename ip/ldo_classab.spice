* ------------------------------------------------------------------------------
* ldo_classab.spice  floating class-AB control with Vds-matched replicas
* ------------------------------------------------------------------------------
* Translinear loops: Vsg(MP) + Vsg(MFP) = Vsg(MRP) + Vsg(MRFP) and
* Vgs(MN) + Vgs(MFN) = Vgs(MRN) + Vgs(MRFN), so the pass quiescent current is
* a fixed multiple of the 250 nA replica current whatever VIN: 40 for the
* finger ratio, times the replicas' current density over the floating pair's
* (about 11 uA at tt). MRP and MRN are cascoded to a copy of VOUT so that
* they see the pass devices' Vds: at L = 0.15 um, DIBL would otherwise move the
* quiescent current with VIN.

.subckt ldo_classab VIN VSS GP GN VOUT EN_AMP NB PB

* enable gating of the bias lines
XIP  ENB  EN_AMP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN  ENB  EN_AMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPBN PB   EN_AMP PBA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBP PB   ENB    PBA VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBU PBA  EN_AMP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBN NB   EN_AMP NBA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBP NB   ENB    NBA VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNBD NBA  ENB    VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* floating pair: three copies of each replica at 3x its current; lvt so
* that both stacks fit under 1.62 V at -40 C; L = 1 um against DIBL
XMFP1 GN  VBFP GP  VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFP2 GN  VBFP GP  VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFP3 GN  VBFP GP  VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFN1 GP  VBFN GN  VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFN2 GP  VBFN GN  VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFN3 GP  VBFN GN  VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS stack: replica of MP (1 of its 40 fingers), its cascode, replica of MFP
XIA  AP   PBA  VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFP VSS  VBFP AP  VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP  DP   AP   VIN VIN sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCP  VBFP VCP  DP  VIN sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XIEP VBFP NBA  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* copy of VOUT minus one cascode Vsg, for the cascode gate: half the
* cascode's width at half its current (an L = 8 um half unit)
XDP  VCP  VCP  VOUT VIN sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5 ad=0.73 as=0.73 pd=5.6 ps=5.6
XIDP VCP  NBA  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS stack: replica of MN (1 of its 40 fingers), its cascode, replica of MFN
XIB  BN   NBA  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRFN VIN  VBFN BN  VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN  DN   BN   VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCN  VBFN VCN  DN  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIEN VBFN PBA  VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy of VOUT plus one cascode Vgs, at half width and half current
XDN  VCN  VCN  VOUT VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIDN VCN  PBA  VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate filters: keep GP and GN from pumping the floating gates
XCFP VBFP VIN sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCFN VBFN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* off: floating pair open, stacks at rest
XOFP VBFP EN_AMP VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOFN VBFN ENB  VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* wire loads
CwAP AP  VSS 3f
CwBN BN  VSS 3f
CwDP DP  VSS 2f
CwDN DN  VSS 2f
.ends ldo_classab
