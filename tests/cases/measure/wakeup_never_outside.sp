* wakeup measure: VOUT held by the terminations inside 2% throughout reads 0
* expect t_settle_us 0 0
VDD  vdd  0 1.8
VEN  en   0 PWL(0 0 1u 0 1.01u 1.8)
VO   vout 0 PWL(0 0.9 30u 0.905)
VPG  pg   0 PWL(0 0 9.5u 0 9.51u 1.8 30u 1.8)
.control
tran 1n 30u
let run_end = 30u
let half_vdd = 0.5*v(vdd)[0]
.endc
.include benches/measure/wakeup.inc
.end
