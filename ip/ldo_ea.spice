* ------------------------------------------------------------------------------
* ldo_ea.spice  recycling folded-cascode error amplifier
* ------------------------------------------------------------------------------
* INP rises -> GP and GN rise. FB goes to INP because the pass stage inverts.
* No input drain sits on GN: both INN halves feed the left diode, so GN can
* rise to within a floating-pair Vds of GP for a 10 mA sink at 1.62 V, 85 C.

.subckt ldo_ea VIN VSS INP INN GP GN EN_AMP RELEASE PB

* enable gating of the bias lines
XIP  ENB  EN_AMP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN  ENB  EN_AMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPBN PB   EN_AMP PBA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBP PB   ENB    PBA VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPBU PBA  EN_AMP VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* soft start: VREF through 183 kOhm (ten units in series) into 2 pF, held at
* VSS and cut from VREF while the gates are clamped, so VOUT rises with a
* 0.37 us time constant after release and VREF carries no current before it;
* 0.7 us gave a peak only 2% lower with a resistor twice as long
XSSA INN  RELEASE INR VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSS1 INR  RS1  VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSS2 RS1  RS2  VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSS3 RS2  RS3  VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSS4 RS3  RS4  VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSS5 RS4  RS5  VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSS6 RS5  RS6  VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSS7 RS6  RS7  VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSS8 RS7  RS8  VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSS9 RS8  RS9  VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRSS10 RS9  INS  VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCSS INS  VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XRLP RLB  RELEASE VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLN RLB  RELEASE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSSD INS  RLB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail: 10 bias units, 2.5 uA; unit width kept, since Vth moves with W
XMT  TAIL PBA VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10

* input halves: lvt for the 0.6 V common mode; W*L = 16 um2 for offset
XM1A XL  INP SPA VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM1B DR  INP SPB VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM2A DL  INS SNA VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM2B DL  INS SNB VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* source degeneration: 9 kOhm, a quarter of 1/gm, a little linear range
* kept without slowing the loop
XRPA TAIL SPA VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRPB TAIL SPB VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRNA TAIL SNA VSS sky130_fd_pr__res_high_po w=0.35 l=10
XRNB TAIL SNB VSS sky130_fd_pr__res_high_po w=0.35 l=10

* recycling mirrors: left 2:2, right 1:4. L = 2 um keeps their poles near
* 7 MHz; at L = 8 um the mirrors' 100 ns delay let the step dip 20 mV more
XML0 DL  DL  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1 DL  DL  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 XL  DL  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML3 XL  DL  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR0 DR  DR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1 GN  DR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 GN  DR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 GN  DR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 GN  DR  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode of the left branch: its gate two diodes up, so XL sits near GN's
* zero-load level and both recycling sinks see the same Vds; a half unit
* (L = 8 um) feeds it
XMC  Y   VCN XL  VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMCB VCN PBA VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD VCN VCN VCS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCE VCS VCS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

* output mirror 1:4, 0.6 uA in and 2.5 uA into GP at rest, up to 10 uA on a
* sink step; lvt in weak inversion, so it still sources with GP 4 UT from VIN
XMP6 Y   Y   VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7 GP  Y   VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8 GP  Y   VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP9 GP  Y   VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP10 GP Y   VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off: the mirror gates at their rails
XOFY Y   EN_AMP VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOFC VCN ENB    VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends ldo_ea
