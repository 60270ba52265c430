* bias_settle measure: en_bias never rises
* expect fail
VIN  vin     0 1.8
VEN  en_bias 0 0
VNB  nb      0 PWL(0 0 1.1u 0 1.5u 0.6 8u 0.6)
VPB  pb      0 PWL(0 1.8 1.1u 1.8 1.5u 0.9 8u 0.9)
VOK  bias_ok 0 PWL(0 0 1.49u 0 1.51u 1.8)
.control
tran 1n 8u 0 1n
let run_end = 8u
let half_vdd = 0.5*v(vin)[0]
.endc
.include benches/measure/bias_settle.inc
.end
