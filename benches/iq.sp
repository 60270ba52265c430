* iq.sp  enabled VIN current at zero load, without the clock
* ------------------------------------------------------------------------------
* The enables come from bench sources in the sequencer's order and timing,
* with real edges and a source resistance; no clocked logic runs.
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8

* supplies and bench references
VIN   vin   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables: bias at 1 us, amplifier 2 us later, pass devices 4 us after that
VEB   ebs   0 PWL(0 0 1u 0 1.02u {vdd})
VEA   eas   0 PWL(0 0 3u 0 3.02u {vdd})
VEP   eps   0 PWL(0 0 7u 0 7.02u {vdd})
REB   ebs   en_bias 1k
REA   eas   en_amp  1k
REP   eps   en_pass 1k

XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_top
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1
CL    vout 0 5p

* The time step may grow to 50 ns: at 5 and 20 ns the averaged VIN current at
* tt (and at 20 ns at ff_hot) came out the same to 1 nA, in 2.6 and 1.3 times
* the time.
.control
save v(vout) i(vin)
tran 5n 40u 0 50n
let avg_from = 30u
let avg_to = 40u
meas tran vout_settled avg v(vout) from=30u to=40u
print vout_settled
.endc
.include benches/measure/average_current.inc
.end
