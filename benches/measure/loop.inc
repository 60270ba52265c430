* loop.inc  loop gain by Middlebrook's double injection
* ------------------------------------------------------------------------------
* Needs Vinj from INP (+) to FB (-) and Iinj into FB, both at AC 0 or 1.
* Tv = -v(fb)/v(inp) with the voltage injected; Ti = i(fb side)/i(inp side)
* with the current injected; T = (Tv Ti - 1)/(Tv + Ti + 2). A loop whose gain
* at the lowest frequency is not positive is given no phase margin.
.control
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 10 1g
let tv = -v(fb)/v(inp)
set vplot = $curplot

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
let iamp = -i(vinj)
let ti = (1 - iamp)/iamp
let tv = {$vplot}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

let dc_gain_db = loop_db[0]
let dc_gain_sign = 1
if real(loop[0]) lt 0
  let dc_gain_sign = -1
end
meas ac ugb_hz when loop_db=0 fall=1
meas ac phase_at_ugb find loop_deg at=ugb_hz
let pm_deg = 180 + phase_at_ugb
if dc_gain_sign lt 1
  let pm_deg = 0
end
let ugb_khz = ugb_hz/1000
print dc_gain_db dc_gain_sign ugb_khz pm_deg
.endc
