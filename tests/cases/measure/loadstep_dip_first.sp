* loadstep measure: a 100 mV dip, then the larger 150 mV overshoot
* expect dev_mv 150 0.05
Vo vout 0 PWL(0 0.9 5u 0.9 5.3u 0.8 5.8u 1.05 7u 0.9 25u 0.9)
.control
tran 1n 25u
let step_at = 5u
let run_end = 25u
.endc
.include benches/measure/loadstep.inc
.end
