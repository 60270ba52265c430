* core_loop.sp  loop gain of the core on the pass stage, at zero load
* ------------------------------------------------------------------------------
* ldo_core alone, as drawn, driving the real pass stage with its ladder and
* output capacitor (ldo_pass). NB and PB come from one bias unit each at
* 250 nA, the current of ldo_bias's units, with no loop of their own. The
* loop is broken between the ladder's FB tap and the amplifier's INP, as in
* loop.sp, so the ladder still loads the amplifier's gate.
.include ip/ldo_pass.spice
.include ip/ldo_ladder.spice
.include benches/trim_lines.inc
.param vdd=1.8 iload=0
.options itl1=500 itl2=500

* supplies and bench references
VIN   vin   0 {vdd}
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables held high through a source resistance
VEN   ens   0 {vdd}
REA   ens   en_amp  1k
REP   ens   en_pass 1k
REB   ens   bias_ok 1k

* bias lines: a diode-connected unit at 250 nA each
XNB   nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
INB   vin nb 250n
XPB   pb pb vin vin sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IPB   pb 0 250n

* the core and its next stage, with the probe in the FB net
XCORE vin 0 vout inp vref gp gn en_amp release nb pb ldo_core
XPASS vin 0 vout gp gn en_pass bias_ok uv fb ov release
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_pass
Vinj  inp fb  DC 0 AC 0
Iinj  0   fb  DC 0 AC 0

* loads
CL    vout 0 5p
IL    vout 0 {iload}

.control
set num_threads=1
op
let vout_v = v(vout)
let gp_v = v(gp)
let gn_v = v(gn)
print vout_v gp_v gn_v
.endc
.include benches/measure/loop.inc
.end
