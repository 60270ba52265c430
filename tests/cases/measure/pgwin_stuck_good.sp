* power-good window measure: PG that never falls above the window must fail
* expect fail
VDD  vdd  0 1.8
VO   vout 0 PWL(0 0.78 1m 1.02 2m 0.78)
BPG  pg   0 V = 1.8*(v(vout) > 0.84)
.control
tran 0.1u 2m
let half_vdd = 0.9
let up_from = 1u
let down_from = 1m
let run_end = 2m
.endc
.include benches/measure/pgwin.inc
.end
