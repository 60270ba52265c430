* pg_delay.inc  power-good delay for steps out of the window and back
* ------------------------------------------------------------------------------
* Needs the nodes uv, ov and pg, the vector half_vdd, and for each of the
* four steps, in this order, the middle of its edge (*_at) and the trip that
* its input crosses (*_trip): uv_out (UV falls below its trip), uv_in (UV
* rises back above the rising trip), ov_out (OV rises above its trip), ov_in
* (OV falls back below the falling trip). Each delay runs from the input
* crossing its trip to PG crossing half_vdd: falling after a step out,
* rising after a step back. PG must be settled for 1 us before every step
* (high before a step out, low before a step back), so a step answered only
* after the next one fails too. pg_delay_us is the longest of the four;
* pg_delay_edge_us the longest counted from the source's edge instead, so
* that it holds the input's own lag behind the ladder's impedance.
.control
let before_uv_out = uv_out_at - 1u
let before_uv_in = uv_in_at - 1u
let before_ov_out = ov_out_at - 1u
let before_ov_in = ov_in_at - 1u
meas tran pg_min_before_uv_out min v(pg) from=$&before_uv_out to=$&uv_out_at
meas tran pg_max_before_uv_in max v(pg) from=$&before_uv_in to=$&uv_in_at
meas tran pg_min_before_ov_out min v(pg) from=$&before_ov_out to=$&ov_out_at
meas tran pg_max_before_ov_in max v(pg) from=$&before_ov_in to=$&ov_in_at
if (pg_min_before_uv_out lt half_vdd) or (pg_max_before_uv_in gt half_vdd) or (pg_min_before_ov_out lt half_vdd) or (pg_max_before_ov_in gt half_vdd)
  echo "Error: PG is not settled before a step"
end
* the inputs crossing their trips
meas tran t_uv_out_trip when v(uv)=$&uv_out_trip fall=1 td=$&uv_out_at
meas tran t_uv_in_trip when v(uv)=$&uv_in_trip rise=1 td=$&uv_in_at
meas tran t_ov_out_trip when v(ov)=$&ov_out_trip rise=1 td=$&ov_out_at
meas tran t_ov_in_trip when v(ov)=$&ov_in_trip fall=1 td=$&ov_in_at
* PG answering
meas tran t_uv_out when v(pg)=$&half_vdd fall=1 td=$&uv_out_at
meas tran t_uv_in when v(pg)=$&half_vdd rise=1 td=$&uv_in_at
meas tran t_ov_out when v(pg)=$&half_vdd fall=1 td=$&ov_out_at
meas tran t_ov_in when v(pg)=$&half_vdd rise=1 td=$&ov_in_at
let uv_out_us = 1e6*(t_uv_out - t_uv_out_trip)
let uv_in_us = 1e6*(t_uv_in - t_uv_in_trip)
let ov_out_us = 1e6*(t_ov_out - t_ov_out_trip)
let ov_in_us = 1e6*(t_ov_in - t_ov_in_trip)
let uv_worst = uv_out_us*(uv_out_us ge uv_in_us) + uv_in_us*(uv_out_us lt uv_in_us)
let ov_worst = ov_out_us*(ov_out_us ge ov_in_us) + ov_in_us*(ov_out_us lt ov_in_us)
let pg_delay_us = uv_worst*(uv_worst ge ov_worst) + ov_worst*(uv_worst lt ov_worst)
let uv_out_edge_us = 1e6*(t_uv_out - uv_out_at)
let uv_in_edge_us = 1e6*(t_uv_in - uv_in_at)
let ov_out_edge_us = 1e6*(t_ov_out - ov_out_at)
let ov_in_edge_us = 1e6*(t_ov_in - ov_in_at)
let uv_edge_worst = uv_out_edge_us*(uv_out_edge_us ge uv_in_edge_us) + uv_in_edge_us*(uv_out_edge_us lt uv_in_edge_us)
let ov_edge_worst = ov_out_edge_us*(ov_out_edge_us ge ov_in_edge_us) + ov_in_edge_us*(ov_out_edge_us lt ov_in_edge_us)
let pg_delay_edge_us = uv_edge_worst*(uv_edge_worst ge ov_edge_worst) + ov_edge_worst*(uv_edge_worst lt ov_edge_worst)
print uv_out_us uv_in_us ov_out_us ov_in_us pg_delay_us pg_delay_edge_us
.endc
