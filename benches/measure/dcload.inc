* dcload.inc  error and span of VOUT over a DC load sweep
* ------------------------------------------------------------------------------
.control
let vout_error_mv = 1000*vecmax(abs(v(vout) - 0.9))
let vout_span_mv = 1000*(vecmax(v(vout)) - vecmin(v(vout)))
print vout_error_mv vout_span_mv
.endc
