* dcload measure: worst error below 0.9 V, at the sweep's start
* expect vout_error_mv 15 0.01
* expect vout_span_mv 20 0.01
Vs s 0 0
Bv vout 0 V = 0.895 + 0.01*v(s)
.control
dc Vs -1 1 0.1
.endc
.include benches/measure/dcload.inc
.end
