* loadstep.inc  deviation and settling after a load edge
* ------------------------------------------------------------------------------
* Needs the vectors step_at (start of the edge) and run_end. The reference is
* VOUT's mean over the microsecond before the edge, the final value its mean
* over the last microsecond; settling ends when VOUT stays within 10 mV of it.
.control
if run_end gt vecmax(time)
  echo "Error: the measure window ends after the run"
end
let before_from = step_at - 1u
let final_from = run_end - 1u
meas tran v_before avg v(vout) from=$&before_from to=$&step_at
meas tran v_final avg v(vout) from=$&final_from to=$&run_end
let after = time ge step_at
let dev_mv = 1000*vecmax(after*abs(v(vout) - v_before))
let outside = abs(v(vout) - v_final) gt 0.01
let settle_us = 1e6*(vecmax(outside*after*time) - step_at)
if settle_us lt 0
  let settle_us = 0
end
print dev_mv settle_us v_before v_final
.endc
