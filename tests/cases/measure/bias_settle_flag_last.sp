* bias_settle measure: the lines settle by 1.5 us; BIAS_OK rises at 1.5 us,
* drops at 2.5 us and is up for good at 3.5 us, so the figure counts from its
* last low, 2.495 us after en_bias
* expect bias_settle_us 2.495 0.005
* expect bias_ok_us 2.495 0.005
* expect nb_settle_us 0.49 0.01
* expect pb_settle_us 0.49 0.01
VIN  vin     0 1.8
VEN  en_bias 0 PWL(0 0 1u 0 1.01u 1.8)
VNB  nb      0 PWL(0 0 1.1u 0 1.5u 0.6 8u 0.6)
VPB  pb      0 PWL(0 1.8 1.1u 1.8 1.5u 0.9 8u 0.9)
VOK  bias_ok 0 PWL(0 0 1.49u 0 1.51u 1.8 2.49u 1.8 2.51u 0 3.49u 0 3.51u 1.8)
.control
tran 1n 8u 0 1n
let run_end = 8u
let half_vdd = 0.5*v(vin)[0]
.endc
.include benches/measure/bias_settle.inc
.end
