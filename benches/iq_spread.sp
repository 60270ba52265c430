* iq_spread.sp  enabled VIN current at 1.62 V and at 1.98 V, zero load
* ------------------------------------------------------------------------------
* The iq bench twice, at both ends of the supply range, at the corner's
* process and temperature. The replica stacks must hold the pass devices'
* quiescent current whatever VIN, so the two currents should nearly agree.
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8

* supplies and bench references
VIN   vin   0 1.62
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables follow VIN: bias at 1 us, amplifier 2 us later, pass 4 us after that
BEB   ebs   0 V = v(vin)*(time > 1u ? 1 : 0)
BEA   eas   0 V = v(vin)*(time > 3u ? 1 : 0)
BEP   eps   0 V = v(vin)*(time > 7u ? 1 : 0)
REB   ebs   en_bias 1k
REA   eas   en_amp  1k
REP   eps   en_pass 1k
CEB   en_bias 0 20f
CEA   en_amp  0 20f
CEP   en_pass 0 20f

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
let i_low = 1
meas tran i_low avg i(vin) from=30u to=40u
let i_low_ua = -1e6*i_low
set low_plot = $curplot
alter vin dc = 1.98
tran 5n 40u 0 50n
let i_high = 1
meas tran i_high avg i(vin) from=30u to=40u
let i_high_ua = -1e6*i_high
let i_low_ua = {$low_plot}.i_low_ua
print i_low_ua i_high_ua
.endc
.include benches/measure/spread.inc
.end
