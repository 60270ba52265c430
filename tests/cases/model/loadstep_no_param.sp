* loadstep.sp with its .param line taken out
* ------------------------------------------------------------------------------
.include ip/ldo_top.spice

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

* step at 5 us, 1 us edge; positive is sourced
IL    vout 0 PWL(0 0 5u 0 6u {istep})

.control
save v(vout) v(xtop.gp) v(xtop.gn)
tran 2n 25u
let step_at = 5u
let run_end = 25u
.endc
.include benches/measure/loadstep.inc
.end
