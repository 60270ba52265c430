* pg_outside measure: the same VOUT levels in the other order; PG rises at
* 0.80 V (88.9%) first, then at 1.00 V (111.1%): the worst is still 111.1%
* expect pg_rises_outside 2 0
* expect pg_rise_worst_pct 111.1 0.05
VDD  vdd  0 1.8
VEN  en   0 PWL(0 0 1u 0 1.01u 1.8)
VO   vout 0 PWL(0 0 4u 0.8 6u 0.8 7u 1.0 9u 1.0 10u 0.9 20u 0.9)
VPG  pg   0 PWL(0 0 5u 0 5.01u 1.8 5.5u 1.8 5.51u 0 8u 0 8.01u 1.8 20u 1.8)
.control
tran 1n 20u
let half_vdd = 0.5*v(vdd)[0]
.endc
.include benches/measure/pg_outside.inc
.end
