* pg_outside measure: en never rises, so the window has no start
* expect fail
VDD  vdd  0 1.8
VEN  en   0 0
VO   vout 0 PWL(0 0 4u 1.0 20u 1.0)
VPG  pg   0 PWL(0 0 5u 0 5.01u 1.8 20u 1.8)
.control
tran 1n 20u
let half_vdd = 0.5*v(vdd)[0]
.endc
.include benches/measure/pg_outside.inc
.end
