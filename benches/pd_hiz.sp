* pd_hiz.sp  power-down into a termination to the 1.8 V rail
* ------------------------------------------------------------------------------
* Wake-up, then en falls at 16 us. With clock_stop = 1 the clock stops 20 ns
* after en falls, so only the asynchronous clear of en_pass acts and the
* amplifier stays on. VOUT is terminated by 90 ohm to the bench 1.8 V rail,
* so a pass device left conducting shows as termination current.
.include ip/ldo_top.spice
.include benches/ldo_seq_cosim.spice
.param vdd=1.8 clock_stop=0

* supplies and bench references
VIN   vin   0 {vdd}
VDD   vdd   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* 10 MHz clock, 5 ns edges through 1 kOhm; with clock_stop = 1 it is gated
* off at 16.02 us, before its first rising edge after en falls
VCLK  clkf  0 PULSE(0 {vdd} 50n 5n 5n 45n 100n)
BCLK  clks  0 V = v(clkf)*((time < 16.02u) || ({clock_stop} < 0.5) ? 1 : 0)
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

* termination to the bench rail and bench load
VTERM vterm 0 1.8
RT    vout  vterm 90
CL    vout  0 5p

.control
save v(vout) i(vin) i(vterm) v(vin) v(xtop.gp) v(xtop.gn) v(ready) v(en_amp)
tran 10n 40u
let avg_from = 30u
let avg_to = 40u
let ivin_held = -i(vin)
let gp_below_vin = v(vin) - v(xtop.gp)
let gn_level = v(xtop.gn)
let term_used = 1
let iterm_held = -i(vterm)
meas tran ready_before find v(ready) at=15.9u
meas tran amp_after find v(en_amp) at=30u
print ready_before amp_after
.endc
.include benches/measure/held.inc
.end
