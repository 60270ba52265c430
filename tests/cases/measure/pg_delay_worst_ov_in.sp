* power-good delay measure: the longest delay on the last step (OV back,
* 1.2 us, PG rising) is the figure
* expect ov_in_us 1.201 0.002
* expect uv_in_us 0.101 0.002
* expect pg_delay_us 1.201 0.002
VDD  vdd  0 1.8
VUV  uv   0 PWL(0 0.63 20.005u 0.63 20.205u 0.57 40.005u 0.57 40.205u 0.642)
VOV  ov   0 PWL(0 0.57 60.005u 0.57 60.205u 0.63 80.005u 0.63 80.205u 0.558)
VPG  pg   0 PWL(0 1.8 20.505u 1.8 20.507u 0 40.205u 0 40.207u 1.8
+              60.405u 1.8 60.407u 0 81.305u 0 81.307u 1.8)
.control
tran 1n 100u
let half_vdd = 0.5*v(vdd)[0]
let uv_out_at = 20.005u
let uv_in_at = 40.005u
let ov_out_at = 60.005u
let ov_in_at = 80.005u
let uv_out_trip = 0.6
let uv_in_trip = 0.606
let ov_out_trip = 0.6
let ov_in_trip = 0.594
.endc
.include benches/measure/pg_delay.inc
.end
