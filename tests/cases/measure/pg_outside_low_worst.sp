* pg_outside measure: PG rises at 0.95 V (105.6%, inside) and at 0.75 V
* (83.3%): one rise outside, the worst below the window
* expect pg_rises_outside 1 0
* expect pg_rise_worst_pct 83.33 0.05
VDD  vdd  0 1.8
VEN  en   0 PWL(0 0 1u 0 1.01u 1.8)
VO   vout 0 PWL(0 0 4u 0.95 6u 0.95 7u 0.75 9u 0.75 10u 0.9 20u 0.9)
VPG  pg   0 PWL(0 0 5u 0 5.01u 1.8 5.5u 1.8 5.51u 0 8u 0 8.01u 1.8 20u 1.8)
.control
tran 1n 20u
let half_vdd = 0.5*v(vdd)[0]
.endc
.include benches/measure/pg_outside.inc
.end
