* pg_outside measure: PG rises once at 0.9 V and falls while VOUT is at
* 1.00 V; a fall outside the window is no rise, so the count is 0
* expect pg_rises_outside 0 0
* expect pg_rise_worst_pct 100 0.05
VDD  vdd  0 1.8
VEN  en   0 PWL(0 0 1u 0 1.01u 1.8)
VO   vout 0 PWL(0 0 4u 0.9 6u 0.9 7u 1.0 20u 1.0)
VPG  pg   0 PWL(0 0 5u 0 5.01u 1.8 8u 1.8 8.01u 0 20u 0)
.control
tran 1n 20u
let half_vdd = 0.5*v(vdd)[0]
.endc
.include benches/measure/pg_outside.inc
.end
