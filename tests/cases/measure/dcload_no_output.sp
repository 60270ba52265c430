* dcload measure: no VOUT node must fail
* expect fail
Vs s 0 0
Bv out 0 V = 0.9 + 0.01*v(s)
.control
dc Vs -1 1 0.1
.endc
.include benches/measure/dcload.inc
.end
