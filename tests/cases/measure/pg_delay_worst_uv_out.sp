* power-good delay measure: the longest delay on the first step (UV out,
* 0.9 us) is the figure, not the last one read
* expect uv_out_us 0.901 0.002
* expect pg_delay_us 0.901 0.002
* expect pg_delay_edge_us 1.001 0.002
VDD  vdd  0 1.8
VUV  uv   0 PWL(0 0.63 20.005u 0.63 20.205u 0.57 40.005u 0.57 40.205u 0.642)
VOV  ov   0 PWL(0 0.57 60.005u 0.57 60.205u 0.63 80.005u 0.63 80.205u 0.558)
VPG  pg   0 PWL(0 1.8 21.005u 1.8 21.007u 0 40.605u 0 40.607u 1.8
+              60.205u 1.8 60.207u 0 80.305u 0 80.307u 1.8)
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
