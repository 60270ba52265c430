* pass_gates measure: a PMOS that never sources 10 uA gives no bias, and no figure
* expect fail
VIN   vin  0 1.8
VOUTS vout 0 0.9
VGP   gpb  0 DC 1.2
RGP   gpb  gp 1meg
IGP   0    gp DC 0 AC 0
VGN   gnb  0 DC 0.6
RGN   gnb  gn 1meg
IGN   0    gn DC 0 AC 0
BMP   vin  vout I = 1p*exp(min((v(vin) - v(gp) - 0.6)/0.04, 12))
BMN   vout 0    I = 1u*exp(min((v(gn) - 0.5)/0.04, 12))
RLAD  vout 0 1.8meg
CGP1  gp vin 1.5p
CGN   gn 0 0.4p
.control
set num_threads=1
.endc
.include benches/measure/pass_gates.inc
.end
