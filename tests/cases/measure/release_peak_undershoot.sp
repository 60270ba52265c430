* release_peak measure: from a termination above, VOUT falls from 1.8 V into
* 1% of 0.9 V (0.909 V, 101%) and on to 0.7 V (77.8%); the 1.8 V before is not counted
* expect vout_peak_pct 101 0.05
* expect vout_dip_pct 77.78 0.05
VDD  vdd     0 1.8
VEP  en_pass 0 PWL(0 0 5u 0 5.01u 1.8)
VO   vout    0 PWL(0 1.8 6u 1.8 8u 0.7 10u 0.9 30u 0.9)
.control
tran 1n 30u
let run_end = 30u
let half_vdd = 0.5*v(vdd)[0]
let v_final = 0.9
.endc
.include benches/measure/release_peak.inc
.end
