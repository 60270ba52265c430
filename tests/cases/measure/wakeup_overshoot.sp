* wakeup measure: en at 1.005 us; VOUT leaves the 2% band last at 11.28 us,
* PG is last low at 12.505 us
* expect t_settle_us 10.275 0.01
* expect t_pg_us 11.5 0.01
VDD  vdd  0 1.8
VEN  en   0 PWL(0 0 1u 0 1.01u 1.8)
VO   vout 0 PWL(0 0 5u 0 9u 0.9 10u 0.95 12u 0.9 30u 0.9)
VPG  pg   0 PWL(0 0 9.5u 0 9.51u 1.8 12u 1.8 12.01u 0 12.5u 0 12.51u 1.8 30u 1.8)
.control
tran 1n 30u
let run_end = 30u
let half_vdd = 0.5*v(vdd)[0]
.endc
.include benches/measure/wakeup.inc
.end
