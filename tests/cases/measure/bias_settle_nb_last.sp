* bias_settle measure: en_bias at 1.005 us; NB rises to 0.5 V at 1.5 us and
* creeps up to 0.6 V at 4 us, below its 12 mV band until 3.7 us; PB at 0.9 V
* from 1.5 us; BIAS_OK up at 1.3 us
* expect bias_settle_us 2.695 0.005
* expect nb_settle_us 2.695 0.005
* expect pb_settle_us 0.49 0.01
* expect nb_v 0.6 0.0005
* expect pb_drive_v 0.9 0.0005
VIN  vin     0 1.8
VEN  en_bias 0 PWL(0 0 1u 0 1.01u 1.8)
VNB  nb      0 PWL(0 0 1.1u 0 1.5u 0.5 4u 0.6 8u 0.6)
VPB  pb      0 PWL(0 1.8 1.1u 1.8 1.5u 0.9 8u 0.9)
VOK  bias_ok 0 PWL(0 0 1.29u 0 1.31u 1.8)
.control
tran 1n 8u 0 1n
let run_end = 8u
let half_vdd = 0.5*v(vin)[0]
.endc
.include benches/measure/bias_settle.inc
.end
