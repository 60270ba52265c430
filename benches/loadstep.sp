* loadstep.sp  load step with 1 us edges after settling at 0 mA
* ------------------------------------------------------------------------------
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8 istep=10m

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

XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_top
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1
CL    vout 0 5p

* step at 2 us, 1 us edge; positive is sourced. The run starts from the
* operating point, so VOUT is flat before the edge: at 2 us and at 5 us the
* figures at tt and ff_hot were the same to the printed digit
IL    vout 0 PWL(0 0 2u 0 3u {istep})

* The run ends 11 us after the edge: a settling time up to the limit of 10 us
* is still seen, and the figures at ff_hot matched those of a 25 us run. The
* step stays at 2 ns: at 10 ns the source step at ff_hot came out 3.4 mV low.
.control
save v(vout) v(xtop.gp) v(xtop.gn)
tran 2n 14u
let step_at = 2u
let run_end = 14u
.endc
.include benches/measure/loadstep.inc
.end
