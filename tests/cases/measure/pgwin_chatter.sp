* power-good window measure: PG that bounces once at the upper trip going up
* (falls at 0.96 V, rises again at 0.961 V, falls at 0.962 V) has four edges on
* that ramp, so the edges are not clean
* expect pg_edges_up 4 0
* expect pg_edges_down 2 0
* expect pg_edges_in_order 0 0
* expect uv_rise_pct 93.333 0.01
* expect ov_rise_pct 106.667 0.01
VDD  vdd  0 1.8
VO   vout 0 PWL(0 0.78 1m 1.02 2m 0.78)
BPG  pg   0 V = 1.8*((time < 1m) ? (v(vout) > 0.84)*((v(vout) < 0.96) + (v(vout) > 0.961)*(v(vout) < 0.962)) : (v(vout) < 0.95)*(v(vout) > 0.83))
.control
tran 0.1u 2m
let half_vdd = 0.9
let up_from = 1u
let down_from = 1m
let run_end = 2m
.endc
.include benches/measure/pgwin.inc
.end
