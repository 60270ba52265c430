* wakeup_balanced.sp  wake-up into balanced terminations, 10 mA at ready
* ------------------------------------------------------------------------------
* 90 ohm to the 1.8 V rail and 90 ohm to ground hold VOUT near 0.9 V before
* the pass devices are released, so power-good is high early. A 0 to +10 mA
* load with a 1 us edge starts 0.1 us after ready: ready must not come before
* the gates have left their clamps.
.include ip/ldo_top.spice
.include benches/ldo_seq_cosim.spice
.param vdd=1.8

* supplies and bench references
VIN   vin   0 {vdd}
VDD   vdd   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* time since ready
BTR   0 tr  I = v(ready) > 0.9 ? 1u : 0
CTR   tr 0  1p
* a DC path for the operating point, where tr is otherwise a floating node;
* its 1 s time constant moves the count by less than 0.01 %
RTR   tr 0  1T

* 10 MHz clock and controls, 5 ns edges through 1 kOhm
VCLK  clks  0 PULSE(0 {vdd} 50n 5n 5n 45n 100n)
RCLK  clks  clk 1k
VRST  rsts  0 PWL(0 0 300n 0 305n {vdd})
RRST  rsts  rst_n 1k
VENS  ens   0 PWL(0 0 1u 0 1.005u {vdd})
RENS  ens   en 1k

* test low and every trim pin at 0: code 0, the untrimmed design
XSEQ  vdd 0 clk rst_n en pg 0 0 0 0 0 0 0 0 0 0 0 0 0 en_bias en_amp en_pass ready fault
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_seq_cosim
XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_top
XPGL  pg 0 0 vdd vdd pgbuf sky130_fd_sc_hd__buf_1

* balanced terminations, bench load and the step at ready
RTU   vout  vbr 90
RTD   vout  0   90
CL    vout  0   5p
BIL   vout  0   I = pwl(v(tr), 0,0, 0.1,0, 1.1,10m, 100,10m)

.control
save v(vout) v(tr) v(ready) v(pg) v(en_pass)
tran 10n 40u
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_pass when v(en_pass)=0.9 rise=1
meas tran t_pg when v(pg)=0.9 rise=1
let step_at = t_ready
let run_end = 40u
let ready_after_pass_us = 1e6*(t_ready - t_pass)
let pg_before_pass_us = 1e6*(t_pass - t_pg)
print ready_after_pass_us pg_before_pass_us
.endc
.include benches/measure/loadstep.inc
.end
