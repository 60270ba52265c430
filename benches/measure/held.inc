* held.inc  currents and gate levels in a held state
* ------------------------------------------------------------------------------
* Needs the vectors avg_from and avg_to, and over time ivin_held (current
* drawn from VIN, A), gp_below_vin and gn_level (V). A deck with a termination
* also sets term_used = 1 and iterm_held (current from the termination into
* VOUT, A). Each figure is a mean over the window.
.control
if avg_to gt vecmax(time)
  echo "Error: the measure window ends after the run"
end
if avg_from ge avg_to
  echo "Error: the measure window is empty"
end
let held_ivin = 1
let held_gp = -1
let held_gn = -1
meas tran held_ivin avg ivin_held from=$&avg_from to=$&avg_to
meas tran held_gp avg gp_below_vin from=$&avg_from to=$&avg_to
meas tran held_gn avg gn_level from=$&avg_from to=$&avg_to
let ivin_ua = 1e6*held_ivin
let gp_below_vin_mv = 1000*held_gp
let gn_mv = 1000*held_gn
print ivin_ua gp_below_vin_mv gn_mv
if term_used gt 0
  let held_iterm = 1
  meas tran held_iterm avg iterm_held from=$&avg_from to=$&avg_to
  let iterm_ua = 1e6*held_iterm
  print iterm_ua
end
.endc
