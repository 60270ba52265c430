* overshoot measure: a 44.43% step up (damping 0.25), then a 16.30% step down (damping 0.5)
* expect nb_overshoot_pct 44.43 0.3
VA  ia 0 PWL(0 0 10u 0 10.001u 0.002)
RA  ia ma 500
LA  ma oa 1m
CA  oa 0 1n
VB  ib 0 PWL(0 0 50u 0 50.001u -0.002)
RB  ib mb 1k
LB  mb ob 1m
CB  ob 0 1n
.control
tran 10n 90u 0 10n
let nb = 0.6 + v(oa) + v(ob)
set overshoot_of = ( nb )
compose steps values 10u 50u
let run_end = 90u
let level_span = 5u
.endc
.include benches/measure/overshoot.inc
.end
