* spread.inc  spread of a current between two supply levels
* ------------------------------------------------------------------------------
* Needs the vectors i_low_ua and i_high_ua, both positive. The spread is the
* larger over the smaller, less one, in percent, whichever supply draws more.
.control
if (i_low_ua le 0) | (i_high_ua le 0)
  echo "Error: a supply current is not positive"
end
let i_most = i_high_ua
let i_least = i_low_ua
if i_low_ua gt i_high_ua
  let i_most = i_low_ua
  let i_least = i_high_ua
end
let ivin_spread_pct = 100*(i_most/i_least - 1)
print ivin_spread_pct
.endc
