* spread measure: 10 uA at the low supply, 12 uA at the high one
* expect ivin_spread_pct 20 0.001
V1 a 0 1
R1 a 0 1k
.control
op
let i_low_ua = 10
let i_high_ua = 12
.endc
.include benches/measure/spread.inc
.end
