* pd.sp  VIN current after the sequencer's power-down
* ------------------------------------------------------------------------------
* Wake-up, then en falls; the clock keeps running. The output is held at 0 V
* through the 90 ohm termination, so the pass PMOS sees all of VIN.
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

* 10 MHz clock and controls, 5 ns edges through 1 kOhm
VCLK  clks  0 PULSE(0 {vdd} 50n 5n 5n 45n 100n)
RCLK  clks  clk 1k
VRST  rsts  0 PWL(0 0 300n 0 305n {vdd})
RRST  rsts  rst_n 1k
VENS  ens   0 PWL(0 0 1u 0 1.005u {vdd} 16u {vdd} 16.005u 0)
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
RT    vout 0 90
CL    vout 0 5p

.control
save v(vout) i(vin) v(ready) v(en_bias)
tran 10n 40u
let avg_from = 30u
let avg_to = 40u
meas tran ready_before find v(ready) at=15.9u
meas tran bias_after find v(en_bias) at=30u
print ready_before bias_after
.endc
.include benches/measure/average_current.inc
.end
