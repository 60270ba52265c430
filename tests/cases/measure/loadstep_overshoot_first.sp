* loadstep measure: a 100 mV overshoot, then the larger 150 mV dip
* expect dev_mv 150 0.05
Vo vout 0 PWL(0 0.9 5u 0.9 5.3u 1.0 5.8u 0.75 7u 0.9 25u 0.9)
.control
tran 1n 25u
let step_at = 5u
let run_end = 25u
.endc
.include benches/measure/loadstep.inc
.end
