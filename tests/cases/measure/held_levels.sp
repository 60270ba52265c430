* held-state measure: 5 uA, then 8 uA drawn; GP 20 mV below VIN, GN 3 mV;
* 1 uA from the termination; only the window from 2 to 3 us counts
* expect ivin_ua 8 0.01
* expect gp_below_vin_mv 20 0.01
* expect gn_mv 3 0.01
* expect iterm_ua 1 0.001
VIN  vin 0 1.8
IL   vin 0 PWL(0 5u 1.5u 5u 1.6u 8u 4u 8u)
VGP  gp  0 1.78
VGN  gn  0 PWL(0 0.5 1.5u 0.5 1.6u 3m 4u 3m)
VT   vt  0 1.8
RT   vt  x 90
IT   x   0 1u
.control
tran 1n 4u
let avg_from = 2u
let avg_to = 3u
let ivin_held = -i(vin)
let gp_below_vin = v(vin) - v(gp)
let gn_level = v(gn)
let term_used = 1
let iterm_held = -i(vt)
.endc
.include benches/measure/held.inc
.end
