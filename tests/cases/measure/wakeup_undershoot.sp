* wakeup measure: the same timing with an undershoot; PG never falls again
* expect t_settle_us 10.275 0.01
* expect t_pg_us 8.5 0.01
VDD  vdd  0 1.8
VEN  en   0 PWL(0 0 1u 0 1.01u 1.8)
VO   vout 0 PWL(0 0 5u 0 9u 0.9 10u 0.85 12u 0.9 30u 0.9)
VPG  pg   0 PWL(0 0 9.5u 0 9.51u 1.8 30u 1.8)
.control
tran 1n 30u
let run_end = 30u
let half_vdd = 0.5*v(vdd)[0]
.endc
.include benches/measure/wakeup.inc
.end
