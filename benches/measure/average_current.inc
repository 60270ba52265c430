* average_current.inc  mean current drawn from the VIN source
* ------------------------------------------------------------------------------
* Needs the vectors avg_from and avg_to. Current drawn is positive.
.control
if avg_to gt vecmax(time)
  echo "Error: the measure window ends after the run"
end
meas tran ivin avg i(vin) from=$&avg_from to=$&avg_to
let ivin_ua = -1e6*ivin
let ivin_na = -1e9*ivin
print ivin_ua ivin_na
.endc
