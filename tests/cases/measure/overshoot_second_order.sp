* overshoot measure: a series RLC, damping 0.5 (16.30%), 1.2 mV up and down on 0.6 V
* expect nb_overshoot_pct 16.30 0.3
VS  in 0 PWL(0 0.6 10u 0.6 10.001u 0.6012 50u 0.6012 50.001u 0.6)
RS  in m 1k
LS  m out 1m
CS  out 0 1n
.control
tran 10n 90u 0 10n
let nb = v(out)
set overshoot_of = ( nb )
compose steps values 10u 50u
let run_end = 90u
let level_span = 5u
.endc
.include benches/measure/overshoot.inc
.end
