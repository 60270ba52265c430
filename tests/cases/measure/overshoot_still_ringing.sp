* overshoot measure: damping 0.01, still ringing at the window's end, must fail
* expect fail
VS  in 0 PWL(0 0 10u 0 10.001u 0.01)
RA  in ma 20
LA  ma oa 1m
CA  oa 0 1n
.control
tran 10n 50u 0 10n
let nb = v(oa)
set overshoot_of = ( nb )
compose steps values 10u
let run_end = 50u
let level_span = 5u
.endc
.include benches/measure/overshoot.inc
.end
