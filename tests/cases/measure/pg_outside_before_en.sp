* pg_outside measure: PG rises at 1.00 V before en rises (not counted) and
* at 0.75 V after it (counted)
* expect pg_rises_outside 1 0
* expect pg_rise_worst_pct 83.33 0.05
VDD  vdd  0 1.8
VEN  en   0 PWL(0 0 5u 0 5.01u 1.8)
VO   vout 0 PWL(0 1.0 3u 1.0 4u 0.75 20u 0.75)
VPG  pg   0 PWL(0 0 2u 0 2.01u 1.8 3u 1.8 3.01u 0 8u 0 8.01u 1.8 20u 1.8)
.control
tran 1n 20u
let half_vdd = 0.5*v(vdd)[0]
.endc
.include benches/measure/pg_outside.inc
.end
