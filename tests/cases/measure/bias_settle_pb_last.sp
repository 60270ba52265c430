* bias_settle measure: en_bias at 1.005 us; NB overshoots to 0.75 V and falls
* to 0.7 V at 2.5 us, out of its 14 mV band until 2.22 us; PB falls from VIN
* to 0.6 V, then rises to 1.0 V at 3 us, out of its 16 mV band (2% of its
* 0.8 V of drive, not of PB itself) until 2.84 us; BIAS_OK up at 1.8 us
* expect bias_settle_us 1.835 0.005
* expect nb_settle_us 1.215 0.005
* expect pb_settle_us 1.835 0.005
* expect bias_ok_us 0.795 0.005
* expect nb_v 0.7 0.0005
* expect pb_drive_v 0.8 0.0005
* expect settle_1mv_us 1.985 0.005
VIN  vin     0 1.8
VEN  en_bias 0 PWL(0 0 1u 0 1.01u 1.8)
VNB  nb      0 PWL(0 0 1.1u 0 1.5u 0.75 2.5u 0.7 8u 0.7)
VPB  pb      0 PWL(0 1.8 1.1u 1.8 1.6u 0.6 2u 0.9 3u 1.0 8u 1.0)
VOK  bias_ok 0 PWL(0 0 1.79u 0 1.81u 1.8)
.control
tran 1n 8u 0 1n
let run_end = 8u
let half_vdd = 0.5*v(vin)[0]
.endc
.include benches/measure/bias_settle.inc
.end
