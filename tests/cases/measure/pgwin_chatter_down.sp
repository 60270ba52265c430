* power-good window measure: PG that bounces at the lower trip coming down
* (falls at 0.83 V, rises at 0.829 V, falls at 0.828 V) has four edges on the
* falling ramp and two on the rising one
* expect pg_edges_up 2 0
* expect pg_edges_down 4 0
* expect pg_edges_in_order 0 0
VDD  vdd  0 1.8
VO   vout 0 PWL(0 0.78 1m 1.02 2m 0.78)
BPG  pg   0 V = 1.8*((time < 1m) ? (v(vout) > 0.84)*(v(vout) < 0.96) : (v(vout) < 0.95)*((v(vout) > 0.83) + (v(vout) < 0.829)*(v(vout) > 0.828)))
.control
tran 0.1u 2m
let half_vdd = 0.9
let up_from = 1u
let down_from = 1m
let run_end = 2m
.endc
.include benches/measure/pgwin.inc
.end
