* release_peak measure: after coming near 0.9 V, VOUT rises to 1.0 V, then
* falls to 0.8 V
* expect vout_peak_pct 111.11 0.05
* expect vout_dip_pct 88.89 0.05
VDD  vdd     0 1.8
VEP  en_pass 0 PWL(0 0 5u 0 5.01u 1.8)
VO   vout    0 PWL(0 0 5u 0 9u 0.9 10u 1.0 12u 0.8 14u 0.9 30u 0.9)
.control
tran 1n 30u
let run_end = 30u
let half_vdd = 0.5*v(vdd)[0]
let v_final = 0.9
.endc
.include benches/measure/release_peak.inc
.end
