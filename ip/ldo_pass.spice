* ------------------------------------------------------------------------------
* ldo_pass.spice  complementary pass devices, clamps, output cap
* ------------------------------------------------------------------------------

.subckt ldo_pass VIN VSS VOUT GP GN EN_PASS BIAS_OK UV FB OV RELEASE

* pass devices: at ss, -40 C, 1.62 V a 10 mA source needs GP at 0.31 V and a
* 10 mA sink GN at 1.06 V (loop bench); no wider, since width lowers the
* zero-load gate drive.
* MP at L = 0.18 um: at 0.15 um its threshold rolls off at ff, 85 C, 1.98 V,
* GP sat 0.13 V from VIN at zero load and a sink step left no room to push it.
* MN is 120 um, not 80: at ff, 85 C a 10 mA sink then needs GN below 1 V.
* 40 fingers each; the replicas in ldo_classab are one finger of MN and
* 10 um against MP's 12 um fingers
XMP  VOUT GP VIN VIN sky130_fd_pr__pfet_01v8 W=480 L=0.18 nf=40 ad=69.6 as=74.4 pd=492 ps=522
XMN  VOUT GN VSS VSS sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=40 ad=17.4 as=19 pd=130 ps=136

* on-chip output capacitor, 10 pF
XCO  VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* divider and feed-forward across its upper leg against the FB pole
XLAD VOUT VSS UV FB OV ldo_ladder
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

* wire loads
CwGP GP   VSS 20f
CwGN GN   VSS 10f
CwFB FB   VSS 5f
.ends ldo_pass
