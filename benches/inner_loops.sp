* inner_loops.sp  overshoot of the four inner loops on a 2% step of IBIAS
* ------------------------------------------------------------------------------
* The bias block's NB and PB loops and the class-AB block's VBFP and VBFN
* replica loops, at zero load. The bench reaches no inner net, so the step
* comes in at the IBIAS pin, up at 1 us and down at 7 us, each with a 5 ns
* edge; each loop is watched at its own node: nb_core, pb_core, VBFP, VBFN.
* A 2% step keeps the loops linear: at tt, 1% and 4% read within half a point.
* The blocks are wired here as in ldo_top, so that a probe inside the drawn
* core names an instance of this deck.
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8 ibias=500n dibias=10n edge=5n

* supplies and bench references
VIN   vin   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias PWL(0 {ibias} 1u {ibias} {1u+edge} {ibias+dibias} 7u {ibias+dibias} {7u+edge} {ibias})
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables held high through a source resistance
VEN   ens   0 {vdd}
REB   ens   en_bias 1k
REA   ens   en_amp  1k
REP   ens   en_pass 1k

XBIAS vin 0 ibias en_bias bias_ok nb pb ldo_bias
XCORE vin 0 vout fb vref gp gn en_amp release nb pb ldo_core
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
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1
CL    vout 0 5p

.control
set num_threads=1
save v(xbias.nb_core) v(xbias.pb_core) v(xcore.xab.vbfp) v(xcore.xab.vbfn)
* 1 ns steps: the NB loop rings at about 5 MHz
tran 1n 13u 0 1n
let nb = v(xbias.nb_core)
let pb = v(xbias.pb_core)
let vbfp = v(xcore.xab.vbfp)
let vbfn = v(xcore.xab.vbfn)
set overshoot_of = ( nb pb vbfp vbfn )
compose steps values 1u 7u
let run_end = 13u
let level_span = 1u
.endc
.include benches/measure/overshoot.inc
.end
