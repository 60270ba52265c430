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

XPASS vin 0 vout gp gn en en uv fb ov release ldo_pass

.control
set num_threads=1
save v(gp) v(gn) v(gpb) v(gnb) i(vin) i(vouts)
.endc
.include benches/measure/pass_gates.inc
.end
