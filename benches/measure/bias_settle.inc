* bias_settle.inc  settling of the bias lines from EN_BIAS
* ------------------------------------------------------------------------------
* Needs run_end and half_vdd, and over time v(vin), v(en_bias), v(nb), v(pb)
* and v(bias_ok). Times count from en_bias crossing half_vdd upward. Each
* line is judged by its gate drive, which sets the current it mirrors: NB
* from VSS, PB from VIN, with final values the means over the last 0.5 us. A
* line is settled once it stays within 2% of its final drive; bias_settle_us
* ends at the later of the last time either line is outside that band and the
* last time BIAS_OK is below half_vdd (0 where none is after the rise). A
* BIAS_OK low at the end gives 1000 us; a line with under 0.2 V of final
* drive, or no rise of en_bias, is an error. settle_1mv_us is the same time
* with a 1 mV band, for the design notes.
.control
if run_end gt vecmax(time)
  echo "Error: the measure window ends after the run"
end
let t_en = -1
meas tran t_en when v(en_bias)=$&half_vdd rise=1
if t_en lt 0
  echo "Error: en_bias never rises"
end
let last_from = run_end - 0.5u
let nb_final = -1
let pb_final = -1
meas tran nb_final avg v(nb) from=$&last_from to=$&run_end
let pb_drive = v(vin) - v(pb)
meas tran pb_final avg pb_drive from=$&last_from to=$&run_end
if nb_final lt 0.2
  echo "Error: NB ends with under 0.2 V of drive"
end
if pb_final lt 0.2
  echo "Error: PB ends with under 0.2 V of drive"
end
let after = time ge t_en
let nb_error = abs(v(nb) - nb_final)
let pb_error = abs(pb_drive - pb_final)
let nb_out = nb_error gt 0.02*nb_final
let pb_out = pb_error gt 0.02*pb_final
let ok_low = v(bias_ok) lt half_vdd
let lines_out = (nb_out + pb_out + ok_low) gt 0
let tight_out = ((nb_error gt 1m) + (pb_error gt 1m) + ok_low) gt 0
let bias_settle_us = 1e6*(vecmax(lines_out*after*time) - t_en)
let nb_settle_us = 1e6*(vecmax(nb_out*after*time) - t_en)
let pb_settle_us = 1e6*(vecmax(pb_out*after*time) - t_en)
let bias_ok_us = 1e6*(vecmax(ok_low*after*time) - t_en)
let settle_1mv_us = 1e6*(vecmax(tight_out*after*time) - t_en)
foreach figure bias_settle_us nb_settle_us pb_settle_us bias_ok_us settle_1mv_us
  if $figure lt 0
    let $figure = 0
  end
end
if ok_low[length(ok_low) - 1] gt 0
  let bias_settle_us = 1000
  let bias_ok_us = 1000
  let settle_1mv_us = 1000
end
let nb_v = nb_final
let pb_drive_v = pb_final
print bias_settle_us nb_settle_us pb_settle_us bias_ok_us settle_1mv_us nb_v pb_drive_v
.endc
