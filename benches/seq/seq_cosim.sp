* seq_cosim.sp  ldo_seq_cosim alone: trim pins to select lines, test state
* ------------------------------------------------------------------------------
* The wrapper (benches/ldo_seq_cosim.spice) on its own in ngspice, with the
* RTL image in d_cosim: codes VOUT -11, UV +1 and OV -2 on the pins (chosen so
* that a reversed bus on either side of the bridge gives other lines), test
* high, so the wake-up stops in TEST. Checked: code 0 (svf0 svc4 suv4 sov4)
* before the wake-up, svf5 svc2 suv5 sov2 after it, en_bias and en_amp high
* with en_pass low in TEST, code 0 again after the power-down. `make
* seq-cosim` (rtl/seq.mk) writes the model and path lines and runs it.
.include header.spice
.include ldo_seq_cosim.spice
.param vdd=1.8

VDD   vdd   0 {vdd}

* 10 MHz clock and controls, 5 ns edges through 1 kOhm
VCLK  clks  0 PULSE(0 {vdd} 50n 5n 5n 45n 100n)
RCLK  clks  clk 1k
VRST  rsts  0 PWL(0 0 300n 0 305n {vdd})
RRST  rsts  rst_n 1k
VENS  ens   0 PWL(0 0 1u 0 1.005u {vdd} 8u {vdd} 8.005u 0)
RENS  ens   en 1k

* static pins through 1 kOhm: test high, VOUT -11 = 110101, UV +1 = 001,
* OV -2 = 110; power-good held low
RPG   pg    0    1k
RTEST test  vdd  1k
RTV0  tv0   vdd  1k
RTV1  tv1   0    1k
RTV2  tv2   vdd  1k
RTV3  tv3   0    1k
RTV4  tv4   vdd  1k
RTV5  tv5   vdd  1k
RTU0  tu0   vdd  1k
RTU1  tu1   0    1k
RTU2  tu2   0    1k
RTO0  to0   0    1k
RTO1  to1   vdd  1k
RTO2  to2   vdd  1k

XSEQ  vdd 0 clk rst_n en pg test tv0 tv1 tv2 tv3 tv4 tv5 tu0 tu1 tu2 to0 to1 to2
+ en_bias en_amp en_pass ready fault
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_seq_cosim

* the enables' loads: a kit buffer's input each
CBIAS en_bias 0 3f
CAMP  en_amp  0 3f
CPASS en_pass 0 3f

.control
set num_threads=1
save v(vdd) v(en_bias) v(en_amp) v(en_pass)
+ v(svf0) v(svf1) v(svf2) v(svf3) v(svf4) v(svf5) v(svf6) v(svf7)
+ v(svc0) v(svc1) v(svc2) v(svc3) v(svc4) v(svc5) v(svc6) v(svc7)
+ v(suv0) v(suv1) v(suv2) v(suv3) v(suv4) v(suv5) v(suv6) v(suv7)
+ v(sov0) v(sov1) v(sov2) v(sov3) v(sov4) v(sov5) v(sov6) v(sov7)
tran 2n 9u

let vdd_v = -1
meas tran vdd_v find v(vdd) at=1u
let half = 0.5*vdd_v
let passed = 0
let failed = 0

* the lines, in the order svf0-7, svc0-7, suv0-7, sov0-7
compose code0 values 1 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 1 0 0 0
compose coded values 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0
foreach at 0.95u 2u 8.9u
  strcmp other "$at" "2u"
  if $other = 0
    let want = coded
    set what = "codes -11 +1 -2 (svf5 svc2 suv5 sov2) after the wake-up"
  else
    let want = code0
    set what = "code 0 (svf0 svc4 suv4 sov4) at $at"
  end
  let i = 0
  let wrong = 0
  foreach line svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7 suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
    let level = -1
    meas tran level find v($line) at=$at
    if level < 0
      let wrong = wrong + 1
    else
      if (level > half) <> want[$&i]
        let wrong = wrong + 1
        echo "  $line at $at: $&level V"
      end
    end
    let i = i + 1
  end
  if wrong = 0
    let passed = passed + 1
    echo "PASS  select lines at $what"
  else
    let failed = failed + 1
    echo "FAIL  select lines at $what ($&wrong of 32 wrong)"
  end
end

* TEST: en_bias and en_amp high, en_pass low, 6 clocks past the end of AMP
let bias_v = -1
let amp_v = -1
let pass_v = -1
meas tran bias_v find v(en_bias) at=7.9u
meas tran amp_v find v(en_amp) at=7.9u
meas tran pass_v find v(en_pass) at=7.9u
if bias_v > half & amp_v > half & pass_v < half & pass_v >= 0
  let passed = passed + 1
  echo "PASS  TEST: en_bias, en_amp high, en_pass low"
else
  let failed = failed + 1
  echo "FAIL  TEST: en_bias $&bias_v V, en_amp $&amp_v V, en_pass $&pass_v V"
end
echo "$&passed passed, $&failed failed"
.endc
.end
