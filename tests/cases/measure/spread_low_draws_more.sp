* spread measure: 12 uA at the low supply, 10 uA at the high one
* expect ivin_spread_pct 20 0.001
V1 a 0 1
R1 a 0 1k
.control
op
let i_low_ua = 12
let i_high_ua = 10
.endc
.include benches/measure/spread.inc
.end
