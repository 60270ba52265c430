* clamped.sp  amplifier on with the pass gates clamped, clock stopped
* ------------------------------------------------------------------------------
* The state of every AMP phase, and of a power-down whose clock stops after
* en falls: EN_BIAS and EN_AMP high, EN_PASS low. The enables come from bench
* sources with real edges; no clocked logic runs. VOUT is unterminated.
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8

* supplies and bench references
VIN   vin   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables: bias at 1 us, amplifier 2 us later; the pass devices stay clamped
VEB   ebs   0 PWL(0 0 1u 0 1.02u {vdd})
VEA   eas   0 PWL(0 0 3u 0 3.02u {vdd})
REB   ebs   en_bias 1k
REA   eas   en_amp  1k
REP   0     en_pass 1k

XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_top
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1
CL    vout 0 5p

.control
save v(vout) i(vin) v(vin) v(xtop.gp) v(xtop.gn)
tran 5n 40u
let avg_from = 30u
let avg_to = 40u
let ivin_held = -i(vin)
let gp_below_vin = v(vin) - v(xtop.gp)
let gn_level = v(xtop.gn)
let term_used = 0
meas tran vout_held avg v(vout) from=30u to=40u
let vout_mv = 1000*vout_held
print vout_mv
.endc
.include benches/measure/held.inc
.end
