* checkpoints.inc  largest VOUT error at checkpoints timed from ready
* ------------------------------------------------------------------------------
* Node tr counts microseconds since ready rose (1 V/us). Checkpoints at 5, 18,
* 30, 42 and 54 us: settled at 0, +10 mA, 0, -10 mA and 0.
.control
let vout_error_mv = 0
foreach mark 5 18 30 42 54
  let t_mark = -1
  let v_mark = 100
  meas tran t_mark when v(tr)=$mark
  meas tran v_mark find v(vout) at=$&t_mark
  let error_mark = 1000*abs(v_mark - 0.9)
  print error_mark
  if error_mark gt vout_error_mv
    let vout_error_mv = error_mark
  end
end
print vout_error_mv
.endc
