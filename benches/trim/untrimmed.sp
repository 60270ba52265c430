* untrimmed.sp  the untrimmed output level's load span on one sample
* ------------------------------------------------------------------------------
* The macro at code 0 (every trim line from benches/trim_lines.inc at its
* code-0 level), loaded -10, 0 and +10 mA in turn. As in benches/dcload.sp the
* levels are a staircase in time from rest, not a dc analysis, which the
* enabled macro's cold start does not always solve: each level ends on a
* 100 us mark, two time constants of VOUT near zero load. Prints the centre of
* the span from -10 to +10 mA against 0.9 V, which the TRIM_VOUT code must
* take out, and the span itself. With mismatch samples, this is the run that
* the trim's range is checked against (make trim-range, benches/trim/range.py).
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8

* supplies and bench references
VIN   vin   0 PWL(0 0 1u {vdd})
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables in the sequencer's order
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
* load, positive is sourced: -10 mA from 21 us, 0 after 100 us, +10 mA after 200 us
IL    vout 0 PWL(0 0 20u 0 21u -10m 100u -10m 101u 0 200u 0 201u 10m)

.control
set num_threads=1
save v(vout)
tran 2u 300u 0 5u uic
meas tran vout_sink find v(vout) at=100u
meas tran vout_zero find v(vout) at=200u
meas tran vout_source find v(vout) at=300u
let untrimmed_centre_mv = 1000*(0.5*(vout_sink + vout_source) - 0.9)
let untrimmed_span_mv = 1000*(vout_sink - vout_source)
let untrimmed_zero_load_mv = 1000*(vout_zero - 0.9)
print untrimmed_centre_mv untrimmed_span_mv untrimmed_zero_load_mv
.endc
.end
