* release_peak measure: from below, VOUT comes within 1% of 0.9 V (0.891 V, 99%)
* just before 9 us and peaks at 1.0 V (111.1%)
* expect vout_peak_pct 111.11 0.05
* expect vout_dip_pct 99 0.05
VDD  vdd     0 1.8
VEP  en_pass 0 PWL(0 0 5u 0 5.01u 1.8)
VO   vout    0 PWL(0 0 5u 0 9u 0.9 10u 1.0 12u 0.9 30u 0.9)
.control
tran 1n 30u
let run_end = 30u
let half_vdd = 0.5*v(vdd)[0]
let v_final = 0.9
.endc
.include benches/measure/release_peak.inc
.end
