* average current measure: 10 uA, then 20 uA in the window
* expect ivin_ua 20 0.01
* expect ivin_na 20000 10
VIN  vin 0 1.8
IL   vin 0 PWL(0 10u 0.99u 10u 1u 20u 3u 20u)
.control
tran 1n 3u
let avg_from = 1.5u
let avg_to = 2.5u
.endc
.include benches/measure/average_current.inc
.end
