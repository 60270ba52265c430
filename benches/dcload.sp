* dcload.sp  DC load sweep of the enabled macro
* ------------------------------------------------------------------------------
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
IL    vout 0 0
* more iterations per sweep point: the default left a few points to the
* transient fallback
.options itl1=500 itl2=500

.control
dc IL -10m 10m 0.5m
let mid = length(v(vout))/2
let vout_zero_load = v(vout)[mid]
let vout_over_vref = vout_zero_load/0.6
print vout_zero_load vout_over_vref
.endc
.include benches/measure/dcload.inc
.end
