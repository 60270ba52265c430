* average current measure: current pushed back into VIN reads negative
* expect ivin_ua -18 0.01
VIN  vin 0 1.8
IL   0 vin 18u
.control
tran 1n 3u
let avg_from = 1.5u
let avg_to = 2.5u
.endc
.include benches/measure/average_current.inc
.end
