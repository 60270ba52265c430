* dcload.sp  DC load sweep of the enabled macro
* ------------------------------------------------------------------------------
* The sweep is a staircase in time, not a dc analysis: in the HSPICE mode that
* the kit needs, ngspice solves every dc point from a cold start, and the
* enabled macro's cold start takes gmin stepping, and with the drawn core's
* extraction it failed at some samples even so. Here no operating point is
* solved: the transient starts from rest (uic), the supply rises over 1 us and
* the enables follow in the sequencer's order, the load reaches -10 mA at
* 21 us, and then steps by 0.5 mA to +10 mA, each level held until the next
* 100 us mark. Near zero load VOUT settles with a time constant of about 50 us
* (ff_hot); at the end of a level it is within 0.04 mV of the dc value. The
* time step may grow to 5 us: at 2 us the error and span at tt and ff_hot
* came out within 0.02 mV, in 1.3 times the time.
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8

* supplies and bench references
VIN   vin   0 PWL(0 0 1u {vdd})
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables: bias at 2 us, amplifier 2 us later, pass devices 4 us after that
VEB   ebs   0 PWL(0 0 2u 0 2.02u {vdd})
VEA   eas   0 PWL(0 0 4u 0 4.02u {vdd})
VEP   eps   0 PWL(0 0 8u 0 8.02u {vdd})
REB   ebs   en_bias 1k
REA   eas   en_amp  1k
REP   eps   en_pass 1k

XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_top
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1
CL    vout 0 5p
* load, positive is sourced; its levels are set below
IL    vout 0 PWL(0 0)
.control
* 41 levels from -10 mA, 0.5 mA apart, each after a 1 us edge at 100 us * k;
* the first, -10 mA, is reached at 21 us
let steps = vector(166)
let steps[0] = 0
let steps[1] = 0
let steps[2] = 20u
let steps[3] = 0
let steps[4] = 21u
let steps[5] = -10m
let k = 1
while k < 41
  let steps[4*k+2] = 100u*k
  let steps[4*k+3] = -10m + 0.5m*(k - 1)
  let steps[4*k+4] = 100u*k + 1u
  let steps[4*k+5] = -10m + 0.5m*k
  let k = k + 1
end
alter @il[pwl] = steps
save v(vout)
tran 2u 4101u 0 5u uic
set staircase = $curplot

* VOUT at the end of each level
let level_vout = vector(41)
let k = 0
while k < 41
  let t_end = 100u*(k + 1)
  let v_end = 100
  meas tran v_end find v(vout) at=$&t_end
  let level_vout[k] = v_end
  let k = k + 1
end

* the sweep as a plot of its own, VOUT against the load current
setplot new
let iload = -10m + 0.5m*vector(41)
let vout = {$staircase}.level_vout
setscale iload
let vout_zero_load = vout[20]
let vout_over_vref = vout_zero_load/0.6
print vout_zero_load vout_over_vref
.endc
.include benches/measure/dcload.inc
.end
