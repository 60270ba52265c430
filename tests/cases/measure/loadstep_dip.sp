* loadstep measure: a 150 mV dip that re-enters 10 mV of 0.89 V at 6.8448 us
* expect dev_mv 150 0.05
* expect settle_us 1.8448 0.005
Vo vout 0 PWL(0 0.9 5u 0.9 5.5u 0.75 7u 0.895 8u 0.89 25u 0.89)
.control
tran 1n 25u
let step_at = 5u
let run_end = 25u
.endc
.include benches/measure/loadstep.inc
.end
