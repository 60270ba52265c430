* drivers.sp  the amplifier's gate drivers on a load step, schematic only
* ------------------------------------------------------------------------------
* Device probes name schematic instances, so this deck runs only with
* `signoff sim ... --schematic`; no row uses it. It prints each gate driver's
* margin above its Vdsat at rest, and the peak currents into GP (four units
* alike, MP7 to MP10) and out of GN (four units alike, MR1 to MR4) on a step
* of istep with a 1 us edge.
.include ip/ldo_top.spice
.include benches/trim_lines.inc
.param vdd=1.8 istep=10m

* supplies and bench references
VIN   vin   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* enables held high through a source resistance
VEN   ens   0 {vdd}
REB   ens   en_bias 1k
REA   ens   en_amp  1k
REP   ens   en_pass 1k

XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_top
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1
CL    vout 0 5p
IL    vout 0 PWL(0 0 5u 0 6u {istep})

.control
save v(vout) v(vin) v(xtop.gp) v(xtop.gn) @m.xtop.xcore.xea.xmp7.msky130_fd_pr__pfet_01v8_lvt[id] @m.xtop.xcore.xea.xmr1.msky130_fd_pr__nfet_01v8[id]
op
let gp_driver_margin_mv = 1000*(v(vin) - v(xtop.gp) - abs(@m.xtop.xcore.xea.xmp7.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let gn_driver_margin_mv = 1000*(v(xtop.gn) - @m.xtop.xcore.xea.xmr1.msky130_fd_pr__nfet_01v8[vdsat])
print gp_driver_margin_mv gn_driver_margin_mv
tran 2n 12u
let gp_source_ua = 4e6*@m.xtop.xcore.xea.xmp7.msky130_fd_pr__pfet_01v8_lvt[id]
let gn_sink_ua = 4e6*@m.xtop.xcore.xea.xmr1.msky130_fd_pr__nfet_01v8[id]
let gp_source_peak_ua = vecmax(abs(gp_source_ua))
let gp_source_rest_ua = abs(gp_source_ua[0])
let gn_sink_peak_ua = vecmax(abs(gn_sink_ua))
let gn_sink_rest_ua = abs(gn_sink_ua[0])
print gp_source_peak_ua gp_source_rest_ua gn_sink_peak_ua gn_sink_rest_ua
.endc
.end
