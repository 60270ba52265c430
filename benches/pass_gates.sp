* pass_gates.sp  capacitance at the pass gates, at zero load
* ------------------------------------------------------------------------------
* ldo_pass alone (its extraction, where the layout is signed) with VOUT held
* at 0.9 V and the release gate enabled, so both clamps are off. Each gate is
* fed from a bias source through 1 MOhm and takes a small AC current; the
* measure finds the zero-load biases and prints each gate's capacitance.
.include ip/ldo_pass.spice
.include ip/ldo_ladder.spice
.param vdd=1.8

VIN   vin  0 {vdd}
VOUTS vout 0 0.9
VEN   en   0 {vdd}

VGP   gpb  0 DC 1.2
RGP   gpb  gp 1meg
IGP   0    gp DC 0 AC 0
VGN   gnb  0 DC 0.6
RGN   gnb  gn 1meg
IGN   0    gn DC 0 AC 0

* trim select lines at code 0: SVF0, SVC4, SUV4 and SOV4 at the logic rail
VSVF0 svf0 0 {vdd}
VSVF1 svf1 0 0
VSVF2 svf2 0 0
VSVF3 svf3 0 0
VSVF4 svf4 0 0
VSVF5 svf5 0 0
VSVF6 svf6 0 0
VSVF7 svf7 0 0
VSVC0 svc0 0 0
VSVC1 svc1 0 0
VSVC2 svc2 0 0
VSVC3 svc3 0 0
VSVC4 svc4 0 {vdd}
VSVC5 svc5 0 0
VSVC6 svc6 0 0
VSVC7 svc7 0 0
VSUV0 suv0 0 0
VSUV1 suv1 0 0
VSUV2 suv2 0 0
VSUV3 suv3 0 0
VSUV4 suv4 0 {vdd}
VSUV5 suv5 0 0
VSUV6 suv6 0 0
VSUV7 suv7 0 0
VSOV0 sov0 0 0
VSOV1 sov1 0 0
VSOV2 sov2 0 0
VSOV3 sov3 0 0
VSOV4 sov4 0 {vdd}
VSOV5 sov5 0 0
VSOV6 sov6 0 0
VSOV7 sov7 0 0

XPASS vin 0 vout gp gn en en uv fb ov release
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_pass

.control
set num_threads=1
save v(gp) v(gn) v(gpb) v(gnb) i(vin) i(vouts)
.endc
.include benches/measure/pass_gates.inc
.end
