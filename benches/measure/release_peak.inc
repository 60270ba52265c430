* release_peak.inc  VOUT's extremes once it first comes near its final value
* ------------------------------------------------------------------------------
* Needs the nodes en_pass and vout and the vectors half_vdd, v_final (VOUT's
* final value) and run_end. The window opens where VOUT first comes within 1%
* of v_final after EN_PASS's first rise; vout_peak_pct and vout_dip_pct are
* VOUT's largest and smallest values from there to the end, in percent of
* 0.9 V: a wake-up's overshoot from below, its undershoot from a termination
* above.
.control
let t_release = -1
meas tran t_release when v(en_pass)=$&half_vdd rise=1
if t_release lt 0
  echo "Error: EN_PASS never rises"
end
let near_final = abs(v(vout) - v_final) le 0.01*v_final
let t_reached = vecmin(time + 1000*(1 - near_final*(time ge t_release)))
if t_reached gt run_end
  echo "Error: VOUT never comes within 1% of its final value after release"
end
let vout_peak_pct = 100*vecmax(v(vout)*(time ge t_reached))/0.9
let vout_dip_pct = 100*vecmin(v(vout) + 1000*(time lt t_reached))/0.9
print vout_peak_pct vout_dip_pct
.endc
