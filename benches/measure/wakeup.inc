* wakeup.inc  settling and power-good times from enable
* ------------------------------------------------------------------------------
* Times count from en crossing VDD/2. VOUT's final value is its mean over the
* last 2 us; settling ends when VOUT stays within 2% of it (0 where it
* never leaves). Power-good counts
* once PG is above VDD/2 for good; a PG low at the end gives 1000 us.
.control
if run_end gt vecmax(time)
  echo "Error: the measure window ends after the run"
end
meas tran t_en when v(en)=$&half_vdd rise=1
let last_from = run_end - 2u
meas tran v_final avg v(vout) from=$&last_from to=$&run_end
let after = time ge t_en
let outside = abs(v(vout) - v_final) gt 0.02*v_final
let t_settle_us = 1e6*(vecmax(outside*after*time) - t_en)
if t_settle_us lt 0
  let t_settle_us = 0
end
let pg_low = v(pg) lt half_vdd
let t_pg_us = 1e6*(vecmax(pg_low*after*time) - t_en)
if pg_low[length(pg_low) - 1] gt 0
  let t_pg_us = 1000
end
print t_settle_us t_pg_us v_final
.endc
