* wakeup measure: PG low at the end of the run reads 1000 us
* expect t_pg_us 1000 0
VDD  vdd  0 1.8
VEN  en   0 PWL(0 0 1u 0 1.01u 1.8)
VO   vout 0 PWL(0 0 5u 0 9u 0.9 30u 0.9)
VPG  pg   0 PWL(0 0 9.5u 0 9.51u 1.8 20u 1.8 20.01u 0 30u 0)
.control
tran 1n 30u
let run_end = 30u
let half_vdd = 0.5*v(vdd)[0]
.endc
.include benches/measure/wakeup.inc
.end
