* pg.sp  trim of the power-good trips on one sample, then the trips judged
* ------------------------------------------------------------------------------
* Run by benches/trim/run.sh after corner.spice, as vout.sp is. The macro as a
* tester sees it in the sequencer's test state: bias and amplifier enabled,
* the pass devices clamped off (EN_PASS low), VOUT forced by a bench source
* through the divider while ldo_pg watches its taps: at 0.25 mV/us down from
* 94.4% past the undervoltage trip to 92.0%, then up from 105.5% past the
* overvoltage trip to 108.2%. The ramps cover the trips of a code-0 sample
* to about 4.5 sigma of the power-good mismatch (UV about 93.2%, OV about
* 106.9%, sigma about 0.27%), and every trimmed trip that the rows accept.
* The comparators lag a slow ramp: doubling the ramp to 0.5 mV/us moved every
* trip by 0.1% of VOUT (2 samples at tt on the whole extraction), so at
* 0.25 mV/us a trip reads about 0.1% early, a fifth of the trimmed trips'
* +-0.5% window, and the search and the judge read it alike. A trip at code 0
* moves with its tap's share of VOUT, so tap t of a group trips at
* trip(0) * r(code 0) / r(t); the codes nearest 93.3% and 106.5% are taken
* at 27 C and 1.8 V on the corner's process and judged at the corner itself.
* A trip outside a ramp leaves power-good with fewer than two falls, and the
* run stops with an error.
.include corner.spice
.param vdd=1.8

* supplies and bench references
VIN   vin   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* bias and amplifier enabled, pass devices clamped off
VEB   ebs   0 PWL(0 0 1u 0 1.02u {vdd})
VEA   eas   0 PWL(0 0 5u 0 5.02u {vdd})
REB   ebs   en_bias 1k
REA   eas   en_amp  1k
REP   0     en_pass 1k

XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_top
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1

* VOUT: 0.9 V while bias and amplifier start, 0.85 V down to 0.828 V from 30 us
* to 118 us, 0.9495 V up to 0.9735 V from 136 us to 232 us
VOUT  vout  0 PWL(0 0.9 20u 0.9 21u 0.85 30u 0.85 118u 0.828 126u 0.828 127u 0.9495 136u 0.9495 232u 0.9735)

.control
set num_threads=1
* the power-good taps share the string's nodes with FB's: UT0 and UT1 (107 and
* 106.5 units) are nodes of their own, UT2-UT7 are VT0-VT10 (106 to 103.5
* units, every other node) and OT0-OT7 are VT48-VT62 (94 to 90.5 units)
save v(vout) v(pg) v(vin)
+ v(@TAPS@ut0) v(@TAPS@ut1) v(@TAPS@vt0) v(@TAPS@vt2)
+ v(@TAPS@vt4) v(@TAPS@vt6) v(@TAPS@vt8) v(@TAPS@vt10)
+ v(@TAPS@vt48) v(@TAPS@vt50) v(@TAPS@vt52) v(@TAPS@vt54)
+ v(@TAPS@vt56) v(@TAPS@vt58) v(@TAPS@vt60) v(@TAPS@vt62)
* the search at 27 C and 1.8 V (the deck's vdd)
reset
option temp=27
tran 20n 232u 0 1u
let half_vdd = 0.5*v(vin)[0]
let t_uv = -1
let t_ov = -1
meas tran t_uv when v(pg)=$&half_vdd fall=1 td=30u
meas tran t_ov when v(pg)=$&half_vdd fall=2 td=30u
if t_uv <= 0 or t_ov <= 0
  echo "Error: power-good did not trip twice in the search"
end
meas tran v_uv find v(vout) at=$&t_uv
meas tran v_ov find v(vout) at=$&t_ov
let uv_trip_pct = 100*v_uv/0.9
let ov_trip_pct = 100*v_ov/0.9

* tap shares of VOUT at 0.9 V, before the ramps
let uv_share = vector(8)
let ov_share = vector(8)
let tap = 0
foreach node ut0 ut1 vt0 vt2 vt4 vt6 vt8 vt10
  let v_tap = -1
  meas tran v_tap find v(@TAPS@$node) at=19u
  let uv_share[tap] = v_tap/0.9
  let tap = tap + 1
end
let tap = 0
foreach node vt48 vt50 vt52 vt54 vt56 vt58 vt60 vt62
  let v_tap = -1
  meas tran v_tap find v(@TAPS@$node) at=19u
  let ov_share[tap] = v_tap/0.9
  let tap = tap + 1
end
if vecmin(uv_share) <= 0 or vecmin(ov_share) <= 0
  echo "Error: a power-good tap was not measured"
end

* the codes nearest the nominal trips
let uv_best = -1
let ov_best = -1
let uv_error = 100
let ov_error = 100
let tap = 0
while tap < 8
  let uv_at = abs(uv_trip_pct*uv_share[4]/uv_share[tap] - 93.3)
  if uv_at < uv_error
    let uv_error = uv_at
    let uv_best = tap
  end
  let ov_at = abs(ov_trip_pct*ov_share[4]/ov_share[tap] - 106.5)
  if ov_at < ov_error
    let ov_error = ov_at
    let ov_best = tap
  end
  let tap = tap + 1
end
let uv_code = uv_best - 4
let ov_code = ov_best - 4
* the search's figures stay in its own plot; the judge's transient makes another
set search = $curplot

* the judge: those codes at the corner
alterparam trim_uv = $&uv_code
alterparam trim_ov = $&ov_code
alterparam vdd = $&corner_vdd
reset
option temp=$&corner_temp
tran 20n 232u 0 1u
let half_vdd = 0.5*v(vin)[0]
let t_uv = -1
let t_ov = -1
meas tran t_uv when v(pg)=$&half_vdd fall=1 td=30u
meas tran t_ov when v(pg)=$&half_vdd fall=2 td=30u
if t_uv <= 0 or t_ov <= 0
  echo "Error: power-good did not trip twice in the judge"
end
meas tran v_uv find v(vout) at=$&t_uv
meas tran v_ov find v(vout) at=$&t_ov
let trimmed_uv_trip_pct = 100*v_uv/0.9
let trimmed_ov_trip_pct = 100*v_ov/0.9
let uv_code = {$search}.uv_code
let ov_code = {$search}.ov_code
let uv_trip_pct = {$search}.uv_trip_pct
let ov_trip_pct = {$search}.ov_trip_pct
print uv_code ov_code uv_trip_pct ov_trip_pct trimmed_uv_trip_pct trimmed_ov_trip_pct
.endc
.end
