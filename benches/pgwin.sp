* pgwin.sp  power-good window on the real ladder, VOUT forced slowly
* ------------------------------------------------------------------------------
* The pass devices stay clamped off (EN_PASS low), so a bench source moves
* VOUT through the macro's own divider while ldo_pg watches its taps.
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8

* supplies and bench references
VIN   vin   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* bias and amplifier enabled, pass devices clamped off
VEB   ebs   0 PWL(0 0 1u 0 1.02u {vdd})
VEA   eas   0 PWL(0 0 5u 0 5.02u {vdd})
REB   ebs   en_bias 1k
REA   eas   en_amp  1k
REP   0     en_pass 1k

XBIAS vin 0 ibias en_bias bias_ok nb pb ldo_bias
XPASS vin 0 vout gp gn en_pass bias_ok uv fb ov release
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_pass
XPG   vin 0 uv ov vref en_amp bias_ok pg nb pb release ldo_pg
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1
CwGP  gp  0 20f
CwGN  gn  0 20f

* VOUT: 0.9 V, down to 0.78 V, up to 1.02 V and back at 0.25 mV/us
VOUT  vout  0 PWL(0 0.9 20u 0.9 60u 0.78 1020u 1.02 1980u 0.78 2000u 0.78)

* The time step may grow to 0.5 us (0.13 mV of the ramp): at 0.2 us the four
* trips at tt came out within 0.004% of 0.9 V, in 1.8 times the time.
.control
save v(vout) v(pg) v(vin)
tran 20n 2000u 0 0.5u
let half_vdd = 0.5*v(vin)[0]
let up_from = 60u
let down_from = 1020u
let run_end = 2000u
.endc
.include benches/measure/pgwin.inc
.end
