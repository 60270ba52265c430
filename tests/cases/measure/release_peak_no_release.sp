* release_peak measure: EN_PASS never rises
* expect fail
VDD  vdd     0 1.8
VEP  en_pass 0 0
VO   vout    0 PWL(0 0 9u 0.9 10u 1.0 30u 0.9)
.control
tran 1n 30u
let run_end = 30u
let half_vdd = 0.5*v(vdd)[0]
let v_final = 0.9
.endc
.include benches/measure/release_peak.inc
.end
