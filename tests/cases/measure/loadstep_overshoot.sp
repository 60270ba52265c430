* loadstep measure: a 180 mV overshoot that re-enters 10 mV of 0.91 V at 6.8714 us
* expect dev_mv 180 0.05
* expect settle_us 1.8714 0.005
Vo vout 0 PWL(0 0.9 5u 0.9 5.5u 1.08 7u 0.905 8u 0.91 25u 0.91)
.control
tran 1n 25u
let step_at = 5u
let run_end = 25u
.endc
.include benches/measure/loadstep.inc
.end
