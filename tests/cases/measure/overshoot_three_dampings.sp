* overshoot measure: three series RLC nodes, damping 0.5, 0.25 and 1.5, one 10 mV step up
* expect nb_overshoot_pct 16.30 0.3
* expect pb_overshoot_pct 44.43 0.3
* expect vbfp_overshoot_pct 0 0.05
VS  in 0 PWL(0 0 10u 0 10.001u 0.01)
RA  in ma 1k
LA  ma oa 1m
CA  oa 0 1n
RB  in mb 500
LB  mb ob 1m
CB  ob 0 1n
RC  in mc 3k
LC  mc oc 1m
CC  oc 0 1n
.control
tran 10n 100u 0 10n
let nb = v(oa)
let pb = v(ob)
let vbfp = v(oc)
set overshoot_of = ( nb pb vbfp )
compose steps values 10u
let run_end = 100u
let level_span = 5u
.endc
.include benches/measure/overshoot.inc
.end
