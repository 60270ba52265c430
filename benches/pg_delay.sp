* pg_delay.sp  power-good delay of ldo_pg alone, 30 mV past each trip
* ------------------------------------------------------------------------------
* ldo_pg as drawn, biased as in the macro: PB and NB from one 250 nA unit
* each, the enables high, VREF through 1 kOhm, and UV and OV each through
* 400 kOhm, the ladder's impedance at those taps. Both taps start 30 mV inside
* the window; with 10 ns edges, UV steps 30 mV below VREF at 20 us and back
* to 30 mV above the rising trip at 40 us, then OV 30 mV above VREF at 60 us
* and back to 30 mV below the falling trip at 80 us. The trips while PG is
* low stand the comparators' hysteresis (6 mV, ln(1.1) over gm/I) inside.
* PG drives one kit buffer, as in the macro.
.param vdd=1.8
.param vref_v=0.6 overdrive=30m hysteresis=6m edge=10n
.csparam vref_v={vref_v}
.csparam hysteresis={hysteresis}
.csparam edge={edge}

* supplies and bench references
VIN   vin   0 {vdd}
VREF  vrefs 0 {vref_v}
RREF  vrefs vref 1k

* enables held high through a source resistance; RELEASE high from the
* start, as in regulation, so that the start-up blanking has long ended
VEN   ens   0 {vdd}
REA   ens   en_amp  1k
REB   ens   bias_ok 1k
RREL  ens   release 1k

* bias lines: a diode-connected unit at 250 nA each
XNB   nb nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
INB   vin nb 250n
XPB   pb pb vin vin sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
IPB   pb 0 250n

* taps through the ladder's impedance
VUV   uvs   0 PWL(0 {vref_v+overdrive} 20u {vref_v+overdrive} {20u+edge} {vref_v-overdrive}
+                 40u {vref_v-overdrive} {40u+edge} {vref_v+hysteresis+overdrive})
VOV   ovs   0 PWL(0 {vref_v-overdrive} 60u {vref_v-overdrive} {60u+edge} {vref_v+overdrive}
+                 80u {vref_v+overdrive} {80u+edge} {vref_v-hysteresis-overdrive})
RUV   uvs   uv  400k
ROV   ovs   ov  400k

XPG   vin 0 uv ov vref en_amp bias_ok pg nb pb release ldo_pg
XPGL  pg 0 0 vin vin pgbuf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(pg) v(vin) v(uv) v(ov)
tran 2n 100u 0 10n
let half_vdd = 0.5*v(vin)[0]
let uv_out_at = 20u + edge/2
let uv_in_at = 40u + edge/2
let ov_out_at = 60u + edge/2
let ov_in_at = 80u + edge/2
let uv_out_trip = vref_v
let uv_in_trip = vref_v + hysteresis
let ov_out_trip = vref_v
let ov_in_trip = vref_v - hysteresis
.endc
.include benches/measure/pg_delay.inc
.end
