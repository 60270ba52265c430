* ladder_codes.sp  the divider's ratios at every trim code
* ------------------------------------------------------------------------------
* The divider inside ldo_pass (its extraction, where the layout is signed),
* VOUT held at 0.9 V, the gates released (EN_PASS and BIAS_OK high, so FB's
* preset is off), the pass devices held off by the bench (GP to VIN, GN to
* VSS through 100 kOhm), and FB, UV and OV loaded as the gates they drive, by
* capacitors alone. One operating point a code: TRIM_VOUT c = -32..31 takes
* VT(c+32) to FB through the 8 x 8 tree (SVF(t mod 8), SVC(t div 8)); TRIM_UV
* and TRIM_OV, stepped together
* from -4 to 3, take UV tap u+4 and OV tap o+4 through SUV and SOV. Prints
* each ratio, each code's step from the code below in nominal steps
* (0.25/147 of VOUT on FB, 0.5/147 on UV and OV; positive where the code raises
* VOUT or the trip), the smallest and largest step of each (pg_step_min and
* pg_step_max: the worse of UV and OV); a step of the wrong sign gives a
* negative minimum, so the minimum also judges monotonicity. Then the VOUT
* that the extreme TRIM_VOUT codes set, and at code 0 the ratios and the shift of a regulated VOUT that
* the code-0 FB ratio's error from 98/147 makes: with no mismatch drawn, the
* leakage's effect on VOUT.
* leak_probe = 1 on the schematic (--schematic) also sums the selectors'
* leakage from their devices (off channels, and all drain and source
* junctions); an extraction renames the devices.
* Select lines at {vdd}, the logic's rail; off lines at 0 V.
.include ip/ldo_pass.spice
.include ip/ldo_ladder.spice
.param vdd=1.8 fb_tap=32 pg_tap=4 leak_probe=0
* gmin's default 1 pS across each of the selectors' 176 junctions draws 0.6 pA
* each from the taps: tens of ppm off the ratios at 27 C, more than the leakage
.option gmin=1e-15

VIN   vin  0 {vdd}
VOUTS vout 0 0.9
VON   on   0 {vdd}
RGP   vin  gp 100k
RGN   gn   0  100k
VPROBE probe 0 {leak_probe}
CFB fb 0 0.1p
CUV uv 0 1p
COV ov 0 1p
VSVF0 svf0 0 {fb_tap - 8*floor(fb_tap/8) == 0 ? vdd : 0}
VSVF1 svf1 0 {fb_tap - 8*floor(fb_tap/8) == 1 ? vdd : 0}
VSVF2 svf2 0 {fb_tap - 8*floor(fb_tap/8) == 2 ? vdd : 0}
VSVF3 svf3 0 {fb_tap - 8*floor(fb_tap/8) == 3 ? vdd : 0}
VSVF4 svf4 0 {fb_tap - 8*floor(fb_tap/8) == 4 ? vdd : 0}
VSVF5 svf5 0 {fb_tap - 8*floor(fb_tap/8) == 5 ? vdd : 0}
VSVF6 svf6 0 {fb_tap - 8*floor(fb_tap/8) == 6 ? vdd : 0}
VSVF7 svf7 0 {fb_tap - 8*floor(fb_tap/8) == 7 ? vdd : 0}
VSVC0 svc0 0 {floor(fb_tap/8) == 0 ? vdd : 0}
VSVC1 svc1 0 {floor(fb_tap/8) == 1 ? vdd : 0}
VSVC2 svc2 0 {floor(fb_tap/8) == 2 ? vdd : 0}
VSVC3 svc3 0 {floor(fb_tap/8) == 3 ? vdd : 0}
VSVC4 svc4 0 {floor(fb_tap/8) == 4 ? vdd : 0}
VSVC5 svc5 0 {floor(fb_tap/8) == 5 ? vdd : 0}
VSVC6 svc6 0 {floor(fb_tap/8) == 6 ? vdd : 0}
VSVC7 svc7 0 {floor(fb_tap/8) == 7 ? vdd : 0}
VSUV0 suv0 0 {pg_tap == 0 ? vdd : 0}
VSUV1 suv1 0 {pg_tap == 1 ? vdd : 0}
VSUV2 suv2 0 {pg_tap == 2 ? vdd : 0}
VSUV3 suv3 0 {pg_tap == 3 ? vdd : 0}
VSUV4 suv4 0 {pg_tap == 4 ? vdd : 0}
VSUV5 suv5 0 {pg_tap == 5 ? vdd : 0}
VSUV6 suv6 0 {pg_tap == 6 ? vdd : 0}
VSUV7 suv7 0 {pg_tap == 7 ? vdd : 0}
VSOV0 sov0 0 {pg_tap == 0 ? vdd : 0}
VSOV1 sov1 0 {pg_tap == 1 ? vdd : 0}
VSOV2 sov2 0 {pg_tap == 2 ? vdd : 0}
VSOV3 sov3 0 {pg_tap == 3 ? vdd : 0}
VSOV4 sov4 0 {pg_tap == 4 ? vdd : 0}
VSOV5 sov5 0 {pg_tap == 5 ? vdd : 0}
VSOV6 sov6 0 {pg_tap == 6 ? vdd : 0}
VSOV7 sov7 0 {pg_tap == 7 ? vdd : 0}

XPASS vin 0 vout gp gn on on uv fb ov release
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7 suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_pass

.control
set num_threads=1
setplot new
set codes = $curplot
let fb_ratio = vector(64)
let uv_ratio = vector(8)
let ov_ratio = vector(8)
let vout_v = vector(72)
let off_leak_a = vector(1)
let junction_leak_a = vector(1)
let probe_flag = vector(1)
* the codes are set by altering the select sources, not by alterparam and
* reset: a reset rebuilds every device, four fifths of the run, and the
* steps came out the same to eleven digits either way (ff_hot_low, 10 samples)
reset
op
let line_v = v(vin)
set line = "$&line_v"
* FB: tap t = c + 32, tap 0 (the top of the segment) at c = -32
foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let fine = $t - 8*floor($t/8)
  let coarse = floor($t/8)
  let k = 0
  while k < 8
    if k = fine
      alter vsvf$&k dc = $line
    else
      alter vsvf$&k dc = 0
    end
    if k = coarse
      alter vsvc$&k dc = $line
    else
      alter vsvc$&k dc = 0
    end
    let k = k + 1
  end
  op
  let {$codes}.fb_ratio[$t] = v(fb)/v(vout)
  let {$codes}.vout_v[$t] = v(vout)
end
* UV and OV: tap t = code + 4; FB back at code 0
alter vsvf7 dc = 0
alter vsvc7 dc = 0
alter vsvf0 dc = $line
alter vsvc4 dc = $line
foreach t 0 1 2 3 4 5 6 7
  let k = 0
  while k < 8
    if k = $t
      alter vsuv$&k dc = $line
      alter vsov$&k dc = $line
    else
      alter vsuv$&k dc = 0
      alter vsov$&k dc = 0
    end
    let k = k + 1
  end
  op
  let {$codes}.uv_ratio[$t] = v(uv)/v(vout)
  let {$codes}.ov_ratio[$t] = v(ov)/v(vout)
  let {$codes}.vout_v[64 + $t] = v(vout)
end
* code 0 again, for the leakage on the schematic. Channels: the switches
* whose select line is low (SVF1-7 on 56 first-level switches, and seven each
* of SVC, SUV and SOV), with at most the few mV between neighbouring taps
* across them, and FB's preset, off with its gate at VIN.
* Junctions: the drain and source of all 88 switches, reverse-biased to VSS,
* which draw their current from the taps and group nodes, and of FB's preset,
* reverse-biased to its VIN well, which feed current into FB and N90.
alterparam pg_tap = 4
reset
op
let probe_on = v(probe)
if probe_on > 0.5
  let off_leak = 0
  let junction_leak = 0
  foreach t 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let junction_leak = junction_leak + abs(@m.xpass.xlad.xsf{$t}.msky130_fd_pr__nfet_01v8[ibd])
    let junction_leak = junction_leak + abs(@m.xpass.xlad.xsf{$t}.msky130_fd_pr__nfet_01v8[ibs])
  end
  foreach t 1 2 3 4 5 6 7 9 10 11 12 13 14 15 17 18 19 20 21 22 23 25 26 27 28 29 30 31 33 34 35 36 37 38 39 41 42 43 44 45 46 47 49 50 51 52 53 54 55 57 58 59 60 61 62 63
    let off_leak = off_leak + abs(@m.xpass.xlad.xsf{$t}.msky130_fd_pr__nfet_01v8[id])
  end
  foreach t 0 1 2 3 4 5 6 7
    let junction_leak = junction_leak + abs(@m.xpass.xlad.xsc{$t}.msky130_fd_pr__nfet_01v8[ibd])
    let junction_leak = junction_leak + abs(@m.xpass.xlad.xsc{$t}.msky130_fd_pr__nfet_01v8[ibs])
    let junction_leak = junction_leak + abs(@m.xpass.xlad.xsu{$t}.msky130_fd_pr__nfet_01v8[ibd])
    let junction_leak = junction_leak + abs(@m.xpass.xlad.xsu{$t}.msky130_fd_pr__nfet_01v8[ibs])
    let junction_leak = junction_leak + abs(@m.xpass.xlad.xso{$t}.msky130_fd_pr__nfet_01v8[ibd])
    let junction_leak = junction_leak + abs(@m.xpass.xlad.xso{$t}.msky130_fd_pr__nfet_01v8[ibs])
  end
  foreach t 0 1 2 3 5 6 7
    let off_leak = off_leak + abs(@m.xpass.xlad.xsc{$t}.msky130_fd_pr__nfet_01v8[id])
    let off_leak = off_leak + abs(@m.xpass.xlad.xsu{$t}.msky130_fd_pr__nfet_01v8[id])
    let off_leak = off_leak + abs(@m.xpass.xlad.xso{$t}.msky130_fd_pr__nfet_01v8[id])
  end
  foreach name xpf
    let junction_leak = junction_leak + abs(@m.xpass.xlad.{$name}.msky130_fd_pr__pfet_01v8[ibd])
    let junction_leak = junction_leak + abs(@m.xpass.xlad.{$name}.msky130_fd_pr__pfet_01v8[ibs])
    let off_leak = off_leak + abs(@m.xpass.xlad.{$name}.msky130_fd_pr__pfet_01v8[id])
  end
  let {$codes}.off_leak_a[0] = off_leak
  let {$codes}.junction_leak_a[0] = junction_leak
end
let {$codes}.probe_flag[0] = probe_on
setplot $codes

* a ratio outside 0.55-0.8 is a node that no tap reached, not a code
let vout_off = vecmax(abs(vout_v - 0.9))
let ratio_low = min(vecmin(fb_ratio), min(vecmin(uv_ratio), vecmin(ov_ratio)))
let ratio_high = max(vecmax(fb_ratio), max(vecmax(uv_ratio), vecmax(ov_ratio)))
if vout_off > 1e-3
  echo "Error: VOUT not held at 0.9 V"
else
  if ratio_low < 0.55 or ratio_high > 0.8
    echo "Error: a ratio outside 0.55-0.8, so some tap did not reach its node"
  else
    let code = vector(64) - 32
    let pg_code = vector(8) - 4
    print code fb_ratio
    print pg_code uv_ratio ov_ratio
    * a code's step: the ratio's fall from the code below, in nominal steps
    let fb_step = (fb_ratio[0,62] - fb_ratio[1,63])*147/0.25
    let uv_step = (uv_ratio[0,6] - uv_ratio[1,7])*147/0.5
    let ov_step = (ov_ratio[0,6] - ov_ratio[1,7])*147/0.5
    let fb_step_code = code[1,63]
    let pg_step_code = pg_code[1,7]
    print fb_step_code fb_step
    print pg_step_code uv_step ov_step
    let fb_step_min = vecmin(fb_step)
    let fb_step_max = vecmax(fb_step)
    let uv_step_min = vecmin(uv_step)
    let uv_step_max = vecmax(uv_step)
    let ov_step_min = vecmin(ov_step)
    let ov_step_max = vecmax(ov_step)
    * power-good: the worse of the UV and OV steps each way
    let pg_step_min = min(uv_step_min, ov_step_min)
    let pg_step_max = max(uv_step_max, ov_step_max)
    let fb_ratio0 = fb_ratio[32]
    let uv_ratio0 = uv_ratio[4]
    let ov_ratio0 = ov_ratio[4]
    * VOUT regulated with FB at 0.6 V, against the ideal 98/147, and the
    * trim's reach: VOUT at the lowest and highest TRIM_VOUT code
    let vout_shift_uv = (0.6/fb_ratio0 - 0.6*147/98)*1e6
    let vout_code_low_pct = (0.6/fb_ratio[0]/0.9 - 1)*100
    let vout_code_high_pct = (0.6/fb_ratio[63]/0.9 - 1)*100
    print fb_step_min fb_step_max uv_step_min uv_step_max ov_step_min ov_step_max
    print pg_step_min pg_step_max
    print fb_ratio0 uv_ratio0 ov_ratio0 vout_shift_uv vout_code_low_pct vout_code_high_pct
    if probe_flag > 0.5
      let off_leak_pa = off_leak_a*1e12
      let junction_leak_pa = junction_leak_a*1e12
      print off_leak_pa junction_leak_pa
    end
  end
end
.endc
.end
