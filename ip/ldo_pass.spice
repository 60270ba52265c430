* ------------------------------------------------------------------------------
* ldo_pass.spice  complementary pass devices, clamps, output cap
* ------------------------------------------------------------------------------

.subckt ldo_pass VIN VSS VOUT GP GN EN_PASS BIAS_OK UV FB OV RELEASE
+ SVF0 SVF1 SVF2 SVF3 SVF4 SVF5 SVF6 SVF7 SVC0 SVC1 SVC2 SVC3 SVC4 SVC5 SVC6 SVC7 SUV0 SUV1 SUV2 SUV3 SUV4 SUV5 SUV6 SUV7 SOV0 SOV1 SOV2 SOV3 SOV4 SOV5 SOV6 SOV7

* pass devices: at ss, -40 C, 1.62 V a 10 mA source needs GP at 0.31 V and a
* 10 mA sink GN at 1.06 V (loop bench); no wider, since width lowers the
* zero-load gate drive.
* MP at L = 0.18 um: at 0.15 um its threshold rolls off at ff, 85 C, 1.98 V,
* GP sat 0.13 V from VIN at zero load and a sink step left no room to push it.
* MN is 120 um, not 80: at ff, 85 C a 10 mA sink then needs GN below 1 V.
* MP in 48 fingers of 10 um and MN in 40 of 3 um, each finger the size of its
* replica in ldo_classab. Junctions as drawn: sources at both ends of each
* array, so 24 drain and 25 source strips of 0.30 um in MP, 20 and 21 of
* 0.33 um in MN; the end strips are shared with shorted dummies
XMP  VOUT GP VIN VIN sky130_fd_pr__pfet_01v8 W=480 L=0.18 nf=48 ad=72 as=75 pd=494.4 ps=515
XMN  VOUT GN VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=40 ad=19.8 as=20.79 pd=133.2 ps=139.86
* the arrays' end fingers: shorted dummies, gate and both strips on the source
XMPD1 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8 W=10 L=0.18 ad=3 as=3 pd=20.6 ps=20.6
XMPD2 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8 W=10 L=0.18 ad=3 as=3 pd=20.6 ps=20.6
XMND1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.99 as=0.99 pd=6.66 ps=6.66
XMND2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.99 as=0.99 pd=6.66 ps=6.66

* on-chip output capacitor, 10 pF
XCO  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* divider with its trim selectors and FB's preset while held, and
* feed-forward from VOUT to FB against the FB pole; the select lines are
* static, one-hot per group
XLAD VOUT VSS UV FB OV
+ SVF0 SVF1 SVF2 SVF3 SVF4 SVF5 SVF6 SVF7 SVC0 SVC1 SVC2 SVC3 SVC4 SVC5 SVC6 SVC7 SUV0 SUV1 SUV2 SUV3 SUV4 SUV5 SUV6 SUV7 SOV0 SOV1 SOV2 SOV3 SOV4 SOV5 SOV6 SOV7
+ RELEASE VIN ldo_ladder
XCFF VOUT FB sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* release only with EN_PASS and BIAS_OK both high; RELEASE also opens the
* floating pair in ldo_classab while the gates are clamped
XNA1 ENPB EN_PASS VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 ENPB BIAS_OK VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 ENPB EN_PASS NAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA4 NAS  BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIV1 RELEASE ENPB VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIV2 RELEASE ENPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate clamps: GP to VIN, GN to VSS, about 0.5 mA each against 3 pF
XCLP GP   RELEASE VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCLN GN   ENPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ldo_pass
