* release_peak measure: an excursion to 1.2 V before EN_PASS rises is not
* counted; after it VOUT falls into 1% of 0.9 V (101%) and on to 0.85 V
* expect vout_peak_pct 101 0.05
* expect vout_dip_pct 94.44 0.05
VDD  vdd     0 1.8
VEP  en_pass 0 PWL(0 0 5u 0 5.01u 1.8)
VO   vout    0 PWL(0 0 2u 1.2 4u 1.2 8u 0.85 10u 0.9 30u 0.9)
.control
tran 1n 30u
let run_end = 30u
let half_vdd = 0.5*v(vdd)[0]
let v_final = 0.9
.endc
.include benches/measure/release_peak.inc
.end
