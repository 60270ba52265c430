* spread measure: the high supply's current was never measured, which must fail
* expect fail
V1 a 0 1
R1 a 0 1k
.control
op
let i_low_ua = 10
.endc
.include benches/measure/spread.inc
.end
