* pass_gates measure: stand-ins with 1.5 pF at GP (to VIN and to VOUT) and a
* junction of 1 pF at zero bias (VJ 0.7 V, M 0.5), 0.4 pF and a like
* junction at GN, so that a gate measured off its bias reads wrong. The PMOS
* sources 10 uA at GP = 1.8 - 0.6 - 0.04 ln 10 = 1.1079 V, where the junction
* gives 1/sqrt(1 + 1.1079/0.7) = 0.6222 pF; 0.5 uA of leakage into GP puts
* its feed 0.5 V lower. The NMOS sinks 10 uA less the divider's 0.5 uA at
* GN = 0.5 + 0.04 ln 9.5 = 0.5900 V, where its junction gives 0.7366 pF;
* 0.2 uA drawn from GN puts its feed 0.2 V higher.
* expect gp_bias_v 1.10790 0.001
* expect gp_feed 0.60790 0.001
* expect gn_bias_v 0.59005 0.001
* expect gn_feed 0.79005 0.001
* expect gp_pf 2.1222 0.01
* expect gn_pf 1.1366 0.005
VIN   vin  0 1.8
VOUTS vout 0 0.9
VGP   gpb  0 DC 1.2
RGP   gpb  gp 1meg
IGP   0    gp DC 0 AC 0
VGN   gnb  0 DC 0.6
RGN   gnb  gn 1meg
IGN   0    gn DC 0 AC 0
BMP   vin  vout I = 1u*exp(min((v(vin) - v(gp) - 0.6)/0.04, 12))
BMN   vout 0    I = 1u*exp(min((v(gn) - 0.5)/0.04, 12))
RLAD  vout 0 1.8meg
CGP1  gp vin 1p
CGP2  gp vout 0.5p
CGN   gn 0 0.4p
DGP   0 gp dgate
DGN   0 gn dgate
.model dgate d (is=1e-16 cjo=1p vj=0.7 m=0.5)
ILK   0 gp 0.5u
ILKN  gn 0 0.2u
.control
set num_threads=1
.endc
.include benches/measure/pass_gates.inc
.end
