* function.sp  wake-up, +10 mA, 0, -10 mA, 0 and power-down, sequencer-driven
* ------------------------------------------------------------------------------
* The load schedule and the power-down are timed from ready: node tr counts
* microseconds since ready rose (1 V/us), and the load and en follow it.
.include ip/ldo_top.spice
.include benches/ldo_seq_cosim.spice
.param vdd=1.8
.options itl1=500 itl2=500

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
BENS  ensi  0 V = (time > 1u) && (v(tr) < 56) ? {vdd} : 0
RENI  ensi  ens 1k
CENI  ens   0 5p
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

* load with 1 us edges: +10 mA from 8 us after ready, 0 from 20, -10 mA from 32, 0 from 44
BIL   vout 0 I = pwl(v(tr), 0,0, 8,0, 9,10m, 20,10m, 21,0, 32,0, 33,-10m, 44,-10m, 45,0, 100,0)
CL    vout 0 5p

.control
save v(vout) v(tr) v(ready) v(en_pass) v(en)
tran 10n 75u
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_last when v(tr)=54
let t_off = t_last + 4u
meas tran pass_after_off find v(en_pass) at=$&t_off
let t_ready_us = t_ready*1e6
print t_ready_us pass_after_off
.endc
.include benches/measure/checkpoints.inc
.end
