* power-good window measure: an overvoltage trip at 1.01 V leaves PG high at
* 1.00 V on both ramps
* expect pg_low_outside 0 0
* expect ov_rise_pct 112.222 0.01
VDD  vdd  0 1.8
VO   vout 0 PWL(0 0.78 1m 1.02 2m 0.78)
BPG  pg   0 V = 1.8*(v(vout) > 0.84)*(v(vout) < 1.01)
.control
tran 0.1u 2m
let half_vdd = 0.9
let up_from = 1u
let down_from = 1m
let run_end = 2m
.endc
.include benches/measure/pgwin.inc
.end
