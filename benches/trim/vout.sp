* vout.sp  trim of the output level on one sample, then its load sweep
* ------------------------------------------------------------------------------
* Run by benches/trim/run.sh in the run's folder, after corner.spice (the
* corner's models and cells, ldo_top, the trim lines, and the corner's supply
* and temperature as corner_vdd and corner_temp); run.sh writes the tap paths
* in place of @TAPS@. The sample's mismatch is kept through alterparam and
* reset, so the code is found and judged on the same devices.
*
* Search: code 0 at 27 C and 1.8 V on the corner's process, loads -10, 0 and
* +10 mA. No DC current flows in a selector, so the loop holds the selected
* tap at the voltage that FB had at code 0: code c gives
* VOUT(c) = VOUT(0) * V(FB) / V(tap c) at each load, and the code whose span
* from -10 to +10 mA is centred nearest 0.9 V is taken. Judge: that code at
* the corner itself over the same load levels.
* Both runs are a staircase in time, as in benches/dcload.sp, each level ending
* on a 100 us mark, two time constants of VOUT near zero load: the search's
* -10, 0 and +10 mA, the judge's -10 to +10 mA in 5 mA levels. Each level is
* read 0.5 us before its mark, inside the transient's last point.
.include corner.spice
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
* load, positive is sourced: the search's levels, -10 mA from 21 us, then 0 and
* +10 mA after the 100 us marks; the judge sets its own below
IL    vout 0 PWL(0 0 20u 0 21u -10m 100u -10m 101u 0 200u 0 201u 10m)

.control
set num_threads=1
save v(vout) v(xtop.fb)
+ v(@TAPS@vt0) v(@TAPS@vt1) v(@TAPS@vt2) v(@TAPS@vt3) v(@TAPS@vt4) v(@TAPS@vt5)
+ v(@TAPS@vt6) v(@TAPS@vt7) v(@TAPS@vt8) v(@TAPS@vt9) v(@TAPS@vt10) v(@TAPS@vt11)
+ v(@TAPS@vt12) v(@TAPS@vt13) v(@TAPS@vt14) v(@TAPS@vt15) v(@TAPS@vt16) v(@TAPS@vt17)
+ v(@TAPS@vt18) v(@TAPS@vt19) v(@TAPS@vt20) v(@TAPS@vt21) v(@TAPS@vt22) v(@TAPS@vt23)
+ v(@TAPS@vt24) v(@TAPS@vt25) v(@TAPS@vt26) v(@TAPS@vt27) v(@TAPS@vt28) v(@TAPS@vt29)
+ v(@TAPS@vt30) v(@TAPS@vt31) v(@TAPS@vt32) v(@TAPS@vt33) v(@TAPS@vt34) v(@TAPS@vt35)
+ v(@TAPS@vt36) v(@TAPS@vt37) v(@TAPS@vt38) v(@TAPS@vt39) v(@TAPS@vt40) v(@TAPS@vt41)
+ v(@TAPS@vt42) v(@TAPS@vt43) v(@TAPS@vt44) v(@TAPS@vt45) v(@TAPS@vt46) v(@TAPS@vt47)
+ v(@TAPS@vt48) v(@TAPS@vt49) v(@TAPS@vt50) v(@TAPS@vt51) v(@TAPS@vt52) v(@TAPS@vt53)
+ v(@TAPS@vt54) v(@TAPS@vt55) v(@TAPS@vt56) v(@TAPS@vt57) v(@TAPS@vt58) v(@TAPS@vt59)
+ v(@TAPS@vt60) v(@TAPS@vt61) v(@TAPS@vt62) v(@TAPS@vt63)
* the search at 27 C and 1.8 V (the deck's vdd)
reset
option temp=27
tran 2u 300u 0 5u uic

* code 0 at the ends of the levels at -10, 0 and +10 mA: VOUT, FB, every tap
let vout0 = vector(3)
let vfb0 = vector(3)
let taps = vector(192)
let k = 0
while k < 3
  let t_end = 100u*(k + 1) - 0.5u
  let v_end = -1
  meas tran v_end find v(vout) at=$&t_end
  let vout0[k] = v_end
  let v_end = -1
  meas tran v_end find v(xtop.fb) at=$&t_end
  let vfb0[k] = v_end
  let tap = 0
  foreach node vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vt16 vt17 vt18 vt19 vt20 vt21 vt22 vt23 vt24 vt25 vt26 vt27 vt28 vt29 vt30 vt31 vt32 vt33 vt34 vt35 vt36 vt37 vt38 vt39 vt40 vt41 vt42 vt43 vt44 vt45 vt46 vt47 vt48 vt49 vt50 vt51 vt52 vt53 vt54 vt55 vt56 vt57 vt58 vt59 vt60 vt61 vt62 vt63
    let v_end = -1
    meas tran v_end find v(@TAPS@$node) at=$&t_end
    let taps[64*k + tap] = v_end
    let tap = tap + 1
  end
  let k = k + 1
end
if vecmin(taps) <= 0 or vecmin(vfb0) <= 0 or vecmin(vout0) <= 0
  echo "Error: a tap, FB or VOUT was not measured in the search"
end

* the code whose span from -10 to +10 mA is centred nearest 0.9 V
let best = -1
let best_error = 1
let tap = 0
while tap < 64
  let low = vout0[0]*vfb0[0]/taps[tap]
  let high = vout0[2]*vfb0[2]/taps[128 + tap]
  let centre_error = abs(0.5*(low + high) - 0.9)
  if centre_error < best_error
    let best_error = centre_error
    let best = tap
  end
  let tap = tap + 1
end
let trim_code = best - 32
let untrimmed_centre_mv = 1000*(0.5*(vout0[0] + vout0[2]) - 0.9)
let untrimmed_error_mv = 1000*vecmax(abs(vout0 - 0.9))
let predicted_centre_mv = 1000*best_error
* the search's figures stay in its own plot; the judge's transient makes another
set search = $curplot

* the judge: that code at the corner
alterparam trim_vout = $&trim_code
alterparam vdd = $&corner_vdd
reset
option temp=$&corner_temp
* -10 mA from 21 us, 5 mA more after each 100 us mark, to +10 mA
alter @il[pwl] = [ 0 0 20u 0 21u -10m 100u -10m 101u -5m 200u -5m 201u 0 300u 0 301u 5m 400u 5m 401u 10m ]
tran 2u 500u 0 5u uic
let judged = vector(5)
let k = 0
while k < 5
  let t_end = 100u*(k + 1) - 0.5u
  let v_end = -1
  meas tran v_end find v(vout) at=$&t_end
  let judged[k] = v_end
  let k = k + 1
end
if vecmin(judged) <= 0
  echo "Error: VOUT was not measured in the judge"
end
let trimmed_error_mv = 1000*vecmax(abs(judged - 0.9))
let trimmed_span_mv = 1000*(vecmax(judged) - vecmin(judged))
let trim_code = {$search}.trim_code
let untrimmed_centre_mv = {$search}.untrimmed_centre_mv
let untrimmed_error_mv = {$search}.untrimmed_error_mv
let predicted_centre_mv = {$search}.predicted_centre_mv
print trim_code untrimmed_centre_mv untrimmed_error_mv predicted_centre_mv
print trimmed_error_mv trimmed_span_mv
.endc
.end
