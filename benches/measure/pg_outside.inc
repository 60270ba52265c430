* pg_outside.inc  power-good rising while VOUT is outside the window
* ------------------------------------------------------------------------------
* Needs the nodes en, pg and vout and the vector half_vdd. Counts PG's rising
* edges (PG crossing half_vdd upward) from en's first rise to the end of the
* run at which VOUT lies below 92% or above 108% of 0.9 V, read at the first
* time point after the crossing. pg_rise_worst_pct is VOUT, in percent of
* 0.9 V, at the rise after en that lies furthest from 0.9 V, inside the
* window or not; 100 where PG never rises after en.
.control
let t_en_first = -1
meas tran t_en_first when v(en)=$&half_vdd rise=1
if t_en_first lt 0
  echo "Error: en never rises"
end
let pg_is_high = v(pg) gt half_vdd
let points = length(pg_is_high)
let pg_rose = pg_is_high[1,points-1]*(1 - pg_is_high[0,points-2])
let pg_rose = pg_rose*(time[1,points-1] ge t_en_first)
let vout_at_rise = v(vout)[1,points-1]
let outside_window = (vout_at_rise lt 0.828) + (vout_at_rise gt 0.972)
let pg_rises_outside = mean(pg_rose*outside_window)*(points - 1)
let rise_above = vecmax(pg_rose*(vout_at_rise - 0.9))
let rise_below = vecmin(pg_rose*(vout_at_rise - 0.9))
let rise_worst = rise_above*(rise_above ge -rise_below) + rise_below*(rise_above lt -rise_below)
let pg_rise_worst_pct = 100*(0.9 + rise_worst)/0.9
print pg_rises_outside pg_rise_worst_pct
.endc
