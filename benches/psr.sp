* psr.sp  rejection from VIN to VOUT at zero load
* ------------------------------------------------------------------------------
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8

* supplies and bench references; the enables and the bias rail stay clean
VIN   vin   0 {vdd} AC 1
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k
VEN   ens   0 {vdd}
REB   ens   en_bias 1k
REA   ens   en_amp  1k
REP   ens   en_pass 1k

XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_top
XPGL  pg 0 0 ens ens pgbuf sky130_fd_sc_hd__buf_1
CL    vout 0 5p

.control
ac dec 20 1k 10meg
meas ac gain_1k find vdb(vout) at=1k
let psr_1k_db = -gain_1k
print psr_1k_db
.endc
.include benches/measure/psr.inc
.end
