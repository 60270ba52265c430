* loadstep measure: a final window past the run's end must fail
* expect fail
Vo vout 0 PWL(0 0.9 5u 0.9 5.5u 0.75 7u 0.9 25u 0.9)
.control
tran 1n 25u
let step_at = 5u
let run_end = 40u
.endc
.include benches/measure/loadstep.inc
.end
