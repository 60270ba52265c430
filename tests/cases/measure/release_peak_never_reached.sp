* release_peak measure: VOUT never comes within 1% of its final value after release
* expect fail
VDD  vdd     0 1.8
VEP  en_pass 0 PWL(0 0 5u 0 5.01u 1.8)
VO   vout    0 PWL(0 0 30u 0.5)
.control
tran 1n 30u
let run_end = 30u
let half_vdd = 0.5*v(vdd)[0]
let v_final = 0.9
.endc
.include benches/measure/release_peak.inc
.end
