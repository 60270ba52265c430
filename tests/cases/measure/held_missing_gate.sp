* held-state measure: no GN level was given, which must fail
* expect fail
VIN  vin 0 1.8
RL   vin 0 100k
.control
tran 1n 4u
let avg_from = 2u
let avg_to = 3u
let ivin_held = -i(vin)
let gp_below_vin = v(vin)
let term_used = 0
.endc
.include benches/measure/held.inc
.end
