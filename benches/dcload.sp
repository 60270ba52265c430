* dcload.sp  DC load sweep of the enabled macro
* ------------------------------------------------------------------------------
* The sweep is a staircase in time, not a dc analysis: in the HSPICE mode that
* the kit needs, ngspice solves every dc point from a cold start, and the
* enabled macro's cold start takes gmin stepping. Here the operating point is
* solved once, at -10 mA, and the load then steps by 0.5 mA to +10 mA, each
* level held 100 us. Near zero load VOUT settles with a time constant of about
* 50 us (ff_hot); at the end of a level it is within 0.04 mV of the dc value.
.include ip/ldo_top.spice
.param vdd=1.8

* supplies and bench references
VIN   vin   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables held high through a source resistance
VEN   ens   0 {vdd}
REB   ens   en_bias 1k
REA   ens   en_amp  1k
REP   ens   en_pass 1k

XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg ldo_top
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1
CL    vout 0 5p
* load, positive is sourced; its levels are set below
IL    vout 0 PWL(0 -10m)
* more iterations for the operating point's gmin steps, and 1 TOhm from every
* node to ground: with the extracted core, gmin and source stepping failed at
* some corners and samples and the operating point came from the transient
* fallback; 1 TOhm moves no figure by more than 0.01%
.options itl1=500 itl2=500 rshunt=1e12

.control
* 41 levels from -10 mA, 0.5 mA apart, each after a 1 us edge at 100 us * k
let steps = vector(162)
let steps[1] = -10m
let k = 1
while k < 41
  let steps[4*k-2] = 100u*k
  let steps[4*k-1] = -10m + 0.5m*(k - 1)
  let steps[4*k] = 100u*k + 1u
  let steps[4*k+1] = -10m + 0.5m*k
  let k = k + 1
end
alter @il[pwl] = steps
save v(vout)
tran 2u 4101u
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
