* pg_outside measure: a run without the node vout must fail
* expect fail
VDD  vdd  0 1.8
VEN  en   0 PWL(0 0 1u 0 1.01u 1.8)
VO   out  0 PWL(0 0 4u 1.0 20u 1.0)
VPG  pg   0 PWL(0 0 5u 0 5.01u 1.8 20u 1.8)
.control
tran 1n 20u
let half_vdd = 0.5*v(vdd)[0]
.endc
.include benches/measure/pg_outside.inc
.end
