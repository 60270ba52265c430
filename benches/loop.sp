* loop.sp  regulation loop gain by Middlebrook's double injection
* ------------------------------------------------------------------------------
* The loop is broken between the ladder's FB tap and the amplifier's INP, so
* the ladder still loads the amplifier's gate. Tv from a voltage injection, Ti
* from a current injection, T = (Tv Ti - 1)/(Tv + Ti + 2).
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8 iload=0
* 1 TOhm from every node to ground and gmin ten times the default: with the
* extracted core, gmin and source stepping failed at -1 mA at some corners and
* the operating point came from the transient fallback; the phase margins
* moved by under 0.01 deg
.options itl1=500 itl2=500 rshunt=1e12 gmin=1e-11

* supplies and bench references
VIN   vin   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables held high through a source resistance
VEN   ens   0 {vdd}
REB   ens   en_bias 1k
REA   ens   en_amp  1k
REP   ens   en_pass 1k

* the macro's blocks, wired as in ldo_top, with the probe in the FB net
XBIAS vin 0 ibias en_bias bias_ok nb pb ldo_bias
XCORE vin 0 vout inp vref gp gn en_amp release nb pb ldo_core
XPASS vin 0 vout gp gn en_pass bias_ok uv fb ov release
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_pass
XPG   vin 0 uv ov vref en_amp bias_ok pg nb pb release ldo_pg
CwNB  nb  0 30f
CwPB  pb  0 30f
CwFB  fb  0 10f
CwUV  uv  0 10f
CwOV  ov  0 10f
CwOK  bias_ok 0 10f
CwRL  release 0 10f
CwGP  gp  0 20f
CwGN  gn  0 20f
Vinj  inp fb  DC 0 AC 0
Iinj  0   fb  DC 0 AC 0

* loads
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1
CL    vout 0 5p
IL    vout 0 {iload}

.control
op
let vout_v = v(vout)
let gp_v = v(gp)
let gn_v = v(gn)
let gp_below_vin_mv = 1000*(v(vin) - v(gp))
print vout_v gp_v gn_v gp_below_vin_mv

.endc
.include benches/measure/loop.inc
.end
