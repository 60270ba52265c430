* wakeup.sp  sequencer-driven wake-up into 90 ohm to a termination rail
* ------------------------------------------------------------------------------
* The sequencer RTL runs in d_cosim and drives the enables through kit
* buffers on VDD, the same rail as VIN on a separate source.
.include ip/ldo_top.spice
.include benches/ldo_seq_cosim.spice
.param vdd=1.8 vterm=0 iref=500n vref_v=0.6 rewake_at=100u en_at=1u term_at=0
+ supply_at=0 supply_ramp=10n

* supplies and bench references; with supply_at > 0, VIN and VDD rise
* together from 0 V at supply_at over supply_ramp
.param supply_start={supply_at > 0 ? 0 : vdd}
VIN   vin   0 PWL(0 {supply_start} {max(supply_at, 1n)} {supply_start} {max(supply_at, 1n)+supply_ramp} {vdd})
VDD   vdd   0 PWL(0 {supply_start} {max(supply_at, 1n)} {supply_start} {max(supply_at, 1n)+supply_ramp} {vdd})
VBR   vbr   0 1.8
IB    vbr   ibias {iref}
VREF  vrefs 0 {vref_v}
RREF  vrefs vref 1k
* the termination rail is up from the start, or with term_at > 0 switched on
* from 0 V at term_at while the macro is powered down (en_at later)
.param rail_start={term_at > 0 ? 0 : vterm}
VTERM vterm 0 PWL(0 {rail_start} {max(term_at, 1n)} {rail_start} {max(term_at, 1n)+10n} {vterm})

* 10 MHz clock and controls, 5 ns edges through 1 kOhm
VCLK  clks  0 PULSE(0 {vdd} 50n 5n 5n 45n 100n)
RCLK  clks  clk 1k
VRST  rsts  0 PWL(0 0 300n 0 305n {vdd})
RRST  rsts  rst_n 1k
* en high at en_at; a recorded run drops it for 1 us at rewake_at (default
* past the run's end) for a second wake-up after a power-down
VENS  ens   0 PWL(0 0 {en_at} 0 {en_at+5n} {vdd} {rewake_at} {vdd} {rewake_at+5n} 0
+                 {rewake_at+1u} 0 {rewake_at+1.005u} {vdd})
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

* line termination and bench load
RT    vout vterm 90
CL    vout 0 5p

.control
save v(vout) v(pg) v(ready) v(fault) v(en) v(vdd) v(en_pass)
tran 10n 30u
let run_end = 30u
let half_vdd = 0.5*vecmax(v(vdd))
let t_ready = -1
meas tran t_ready when v(ready)=$&half_vdd rise=1
meas tran fault_v find v(fault) at=29.9u
print t_ready fault_v
.endc
.include benches/measure/wakeup.inc
.include benches/measure/pg_outside.inc
.include benches/measure/release_peak.inc
.end
