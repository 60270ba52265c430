* blocks.sp  block simulations that fit the real-number model, one corner
* ------------------------------------------------------------------------------
* Run by benches/model/run.sh in $SIGNOFF_DIR, where corner.spice includes the
* corner's header and netlist and the trim lines' drive at code 0, and
* ldo_top_ports.spice is ip/ldo_top.spice with its inner nets GP, GN, FB, UV,
* OV and BIAS_OK brought out as ports after the select lines, so that the
* blocks are wired exactly as in the macro. Each of VOUT, GP, GN and FB can
* be held by a source behind a resistance switched between 1 mOhm (held) and
* 1 TOhm (free). The files that model/fit.py reads are written here:
*   op.txt      the regulating operating point at zero load, nothing held
*   ac_*.txt    admittances at that point, all four held, one excited in turn,
*               and each gate's again with its pass device on (ac_g*_on.txt)
*   sweeps.txt  the four held one after another in slow ramps (1 V/ms), so
*               that capacitive currents stay under 5 nA: pass devices' and
*               floating pair's I-V, amplifier's output currents, ladder
*   pgramp.txt  VOUT forced through the power-good window at 2 mV/us, pass off
*   pgstep.txt  VOUT raised into the window, pass off; then the pass devices
*               released with VOUT held: power-good's delay and its blanking
*   wake.txt    a wake-up in the sequencer's order and counts, nothing held
* No .dc analysis: in the kit's HSPICE mode every dc point starts cold and
* needs gmin stepping (tool notes), a third of a second each.
.include corner.spice
.include ldo_top_ports.spice

* supplies and bench references, as in benches/loadstep.sp
VIN   vin   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables through a source resistance; their waveforms are set below
VEB   ebs   0 DC {vdd} PWL(0 {vdd} 1 {vdd})
VEA   eas   0 DC {vdd} PWL(0 {vdd} 1 {vdd})
VEP   eps   0 DC {vdd} PWL(0 {vdd} 1 {vdd})
REB   ebs   en_bias 1k
REA   eas   en_amp  1k
REP   eps   en_pass 1k

XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ gp gn fb uv ov bias_ok ldo_top_ports
* the bench's 5 pF is not here: the model adds it, so the fit sees the macro alone

* holding sources
VHO   ho 0 DC 0.9 AC 0 PWL(0 0.9 1 0.9)
RHO   ho vout 1e12
VHP   hp 0 DC 1.2 AC 0 PWL(0 1.2 1 1.2)
RHP   hp gp 1e12
VHN   hn 0 DC 0.5 AC 0 PWL(0 0.5 1 0.5)
RHN   hn gn 1e12
VHF   hf 0 DC 0.6 AC 0 PWL(0 0.6 1 0.6)
RHF   hf fb 1e12

.control
set num_threads=1

* ---- operating point at zero load, nothing held
op
let vout0 = v(vout)
let gp0 = v(gp)
let gn0 = v(gn)
let fb0 = v(fb)
let uv0 = v(uv)
let ov0 = v(ov)
let vin0 = v(vin)
let ivin0 = -i(vin)
print vout0 gp0 gn0 fb0 uv0 ov0 vin0 > op.txt

* levels of the later analyses, kept as strings: each analysis makes a new
* plot, and the operating point's vectors are out of reach after it
let gplo = gp0 - 0.4
let gnhi = gn0 + 0.4
let gptop = vin0 - 0.02
let gntop = vin0 - 0.3
let fblo = fb0 - 0.45
let fbhi = fb0 + 0.45
let ra = 20u
let rb = ra + (vout0 - 0.8)*0.5m
let rc = rb + 100u
let rd = rc + (1.0 - vout0)*0.5m
set o = "$&vout0"
set p = "$&gp0"
set n = "$&gn0"
set f = "$&fb0"
set vi = "$&vin0"
set plo = "$&gplo"
set nhi = "$&gnhi"
set ptop = "$&gptop"
set ntop = "$&gntop"
set flo = "$&fblo"
set fhi = "$&fbhi"
set ra = "$&ra"
set rb = "$&rb"
set rc = "$&rc"
set rd = "$&rd"

* ---- admittances, all four held at that point
alter vho dc = $o
alter vhp dc = $p
alter vhn dc = $n
alter vhf dc = $f
alter rho = 1e-3
alter rhp = 1e-3
alter rhn = 1e-3
alter rhf = 1e-3
alter @vho[acmag] = 1
ac dec 10 1e5 1e9
wrdata ac_out.txt i(vho) i(vhp) i(vhn) i(vhf)
alter @vho[acmag] = 0
alter @vhp[acmag] = 1
ac dec 10 1e5 1e9
wrdata ac_gp.txt i(vho) i(vhp) i(vhn) i(vhf)
alter @vhp[acmag] = 0
alter @vhn[acmag] = 1
ac dec 10 1e5 1e9
wrdata ac_gn.txt i(vho) i(vhp) i(vhn) i(vhf)
alter @vhn[acmag] = 0
alter @vhf[acmag] = 1
ac dec 10 1e5 1e9
wrdata ac_fb.txt i(vho) i(vhp) i(vhn) i(vhf)
alter @vhf[acmag] = 0
* each gate again with its pass device on, 0.4 V from rest: its capacitance
* grows as the channel inverts
alter vhp dc = $plo
alter @vhp[acmag] = 1
ac dec 10 1e5 1e9
wrdata ac_gp_on.txt i(vho) i(vhp) i(vhn) i(vhf)
alter vhp dc = $p
alter @vhp[acmag] = 0
alter vhn dc = $nhi
alter @vhn[acmag] = 1
ac dec 10 1e5 1e9
wrdata ac_gn_on.txt i(vho) i(vhp) i(vhn) i(vhf)
alter vhn dc = $n
alter @vhn[acmag] = 0

* ---- quasi-static sweeps, all four held, one moving at a time
* knots in us: settle; GP down to 0.2 V and up to VIN - 20 mV; GN down to 0
* and up to VIN - 0.3 V; FB 0.45 V either side (the amplifier's
* outputs saturate within it), at 2.25 V/ms; VOUT 0.6-1.2 V with both pass
* devices off, 0.7-1.1 V with MP on (GP 0.4 V below rest), then with MN on
compose tk values 0 20 1020 2820 3820 4620 6420 7620 7820 8220 8420 9420 9720 10320 10620 11120 11320 11720 11920 12420 12620 13020 13220 13720
compose vo values $o $o $o $o $o $o $o $o $o $o $o $o 0.6 1.2 $o $o 0.7 1.1 $o $o 0.7 1.1 $o $o
compose vp values $p $p 0.2 $ptop $p $p $p $p $p $p $p $vi $vi $vi $vi $plo $plo $plo $plo $vi $vi $vi $vi $p
compose vn values $n $n $n $n $n 0 $ntop $n $n $n $n 0 0 0 0 0 0 0 0 $nhi $nhi $nhi $nhi $n
compose vf values $f $f $f $f $f $f $f $f $flo $fhi $f $f $f $f $f $f $f $f $f $f $f $f $f $f
let wo = vector(48)
let wp = vector(48)
let wn = vector(48)
let wf = vector(48)
let k = 0
while k < 24
  let wo[2*k] = 1u*tk[k]
  let wp[2*k] = 1u*tk[k]
  let wn[2*k] = 1u*tk[k]
  let wf[2*k] = 1u*tk[k]
  let wo[2*k+1] = vo[k]
  let wp[2*k+1] = vp[k]
  let wn[2*k+1] = vn[k]
  let wf[2*k+1] = vf[k]
  let k = k + 1
end
alter @vho[pwl] = wo
alter @vhp[pwl] = wp
alter @vhn[pwl] = wn
alter @vhf[pwl] = wf
save v(ho) v(hp) v(hn) v(hf) i(vho) i(vhp) i(vhn) i(vhf)
tran 2u 13720u 0 2u
wrdata sweeps.txt v(ho) v(hp) v(hn) v(hf) i(vho) i(vhp) i(vhn) i(vhf)

* ---- power-good window: pass devices off, VOUT forced from rest down to
* 0.80 V, up to 1.00 V and back at 2 mV/us
alter rhp = 1e12
alter rhn = 1e12
alter rhf = 1e12
alter vep dc = 0
compose wep values 0 0 1 0
alter @vep[pwl] = wep
compose wo values 0 $o $ra $o $rb 0.8 $rc 1.0 $rd $o
alter @vho[pwl] = wo
save v(ho) v(pg) v(vin)
tran 50n $rd 0 50n
wrdata pgramp.txt v(ho) v(pg)

* ---- power-good's delay and start-up blanking: pass devices off, VOUT held
* at 0.80 V and raised to rest in 0.2 us from 1 us; the pass devices released
* at 4 us with VOUT still held at rest
compose wo values 0 0.8 1u 0.8 1.2u $o 1 $o
alter @vho[pwl] = wo
compose wep values 0 0 4u 0 4.02u $vi 1 $vi
alter @vep[pwl] = wep
save v(ho) v(pg) v(en_pass)
tran 5n 10u 0 5n
wrdata pgstep.txt v(ho) v(pg) v(en_pass)

* ---- wake-up in the sequencer's order: bias at 0.5 us, amplifier 2 us and
* pass devices 6 us after it (20 and 40 clocks of 10 MHz), nothing held
alter rho = 1e12
compose web values 0 0 0.5u 0 0.52u $vi 1 $vi
compose wea values 0 0 2.5u 0 2.52u $vi 1 $vi
compose wep values 0 0 6.5u 0 6.52u $vi 1 $vi
alter @veb[pwl] = web
alter @vea[pwl] = wea
alter @vep[pwl] = wep
save v(vout) v(pg) v(bias_ok) v(en_bias) v(en_pass)
tran 5n 16u 0 5n
wrdata wake.txt v(vout) v(pg) v(bias_ok)
.endc
.end
