* overshoot measure: a node that does not step must fail
* expect fail
VS  in 0 0.6
RA  in ma 1k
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
