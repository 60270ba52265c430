* pgwin.inc  power-good trip points on a slow VOUT triangle
* ------------------------------------------------------------------------------
* Needs the vectors half_vdd, up_from and down_from: VOUT rises slowly from
* below 92% to above 108% after up_from, and falls back after down_from.
* Trips are in percent of 0.9 V. PG must rise and fall once on each ramp,
* and be low at 0.80 V and 1.00 V on both. Every crossing of half_vdd on each
* ramp is counted, so a bounce at either trip shows as more than two edges.
.control
meas tran t_up_rise when v(pg)=$&half_vdd rise=1 td=$&up_from
meas tran t_up_fall when v(pg)=$&half_vdd fall=1 td=$&up_from
meas tran t_down_rise when v(pg)=$&half_vdd rise=1 td=$&down_from
meas tran t_down_fall when v(pg)=$&half_vdd fall=1 td=$&down_from
meas tran v_uv_rise find v(vout) at=$&t_up_rise
meas tran v_ov_rise find v(vout) at=$&t_up_fall
meas tran v_ov_fall find v(vout) at=$&t_down_rise
meas tran v_uv_fall find v(vout) at=$&t_down_fall
let uv_rise_pct = 100*v_uv_rise/0.9
let ov_rise_pct = 100*v_ov_rise/0.9
let ov_fall_pct = 100*v_ov_fall/0.9
let uv_fall_pct = 100*v_uv_fall/0.9
let uv_hysteresis_pct = uv_rise_pct - uv_fall_pct
let ov_hysteresis_pct = ov_rise_pct - ov_fall_pct

meas tran pg_up_080 find v(pg) when v(vout)=0.8 rise=1 td=$&up_from
meas tran pg_up_100 find v(pg) when v(vout)=1.0 rise=1 td=$&up_from
meas tran pg_down_100 find v(pg) when v(vout)=1.0 fall=1 td=$&down_from
meas tran pg_down_080 find v(pg) when v(vout)=0.8 fall=1 td=$&down_from
let low = 0.2*half_vdd
let pg_low_outside = (pg_up_080 lt low) and (pg_up_100 lt low) and (pg_down_100 lt low) and (pg_down_080 lt low)

let after_last = t_down_fall + 1u
meas tran pg_tail_max max v(pg) from=$&after_last to=$&run_end
let pg_high = v(pg) gt half_vdd
let n_points = length(pg_high)
let pg_change = abs(pg_high[1,n_points-1] - pg_high[0,n_points-2])
let t_change = time[1,n_points-1]
let on_up = (t_change gt up_from) and (t_change le down_from)
let on_down = (t_change gt down_from) and (t_change le run_end)
let pg_edges_up = mean(pg_change*on_up)*length(pg_change)
let pg_edges_down = mean(pg_change*on_down)*length(pg_change)
let two_each = (abs(pg_edges_up - 2) lt 0.5) and (abs(pg_edges_down - 2) lt 0.5)
let pg_edges_in_order = two_each and (t_up_rise lt t_up_fall) and (t_up_fall lt down_from) and (down_from lt t_down_rise) and (t_down_rise lt t_down_fall) and (pg_tail_max lt low)
print uv_fall_pct uv_rise_pct ov_rise_pct ov_fall_pct uv_hysteresis_pct ov_hysteresis_pct pg_low_outside pg_edges_up pg_edges_down pg_edges_in_order
.endc
