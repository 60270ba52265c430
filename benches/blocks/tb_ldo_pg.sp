tb_ldo_pg power-good window comparator bench
* ------------------------------------------------------------------------------
* tb_ldo_pg.sp  trip points, hysteresis, delay, current of ldo_pg
* ------------------------------------------------------------------------------
* Run from a scratch folder (paths below are absolute or relative to this file):
*   SPICE_USERINIT_DIR=/tmp/spinit ngspice -b /work/main/benches/blocks/tb_ldo_pg.sp
* Corners: edit the five corner lines below (sed works, one line each):
*   tt       tt     res/cap nom   supply=1.8   temp 27
*   ss_cold  ss     res/cap high  supply=1.62  temp -40
*   ff_hot   ff     res/cap low   supply=1.98  temp 85
*   mismatch tt_mm  res/cap nom   supply=1.8   temp 27, and ".option seed=N"
* The res/cap files after .lib override the nominal ones of the section.
* A scratch copy needs the ldo_pg include made absolute.

* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.param supply=1.8
.temp 27

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../ip/ldo_pg.spice

* stimulus levels
.param vref=0.6
* 20 mV overdrive at the comparator inputs
.param vout_uv_overdrive={(vref-0.02)*147/105}
.param vout_ov_overdrive={(vref+0.02)*147/92}

* supply and current sense
Vsupply supply 0 {supply}
Vsense supply vin_block 0
Vref VREF 0 {vref}

* bias stand-in (ldo_bias): 250 nA into one unit diode each
Ipb PB 0 250n
XMpb PB PB supply supply sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Inb supply NB 250n
XMnb NB NB 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic inputs: 20 ns edges
Vbias_ok BIAS_OK 0 PWL(0 0 2u 0 2.02u {supply})
Ven_amp EN_AMP 0 PWL(0 0 20u 0 20.02u {supply})

* VOUT: hold, two delay steps, slow triangle 0.78 -> 1.02 -> 0.78 V
*   0..60u    0.9 V (disabled until 20u)
*   60u       step to UV overdrive, back at 70u
*   80u       step to OV overdrive, back at 90u
*   100..160u fast to 0.78 V
*   160..1120u up to 1.02 V at 0.25 mV/us
*   1120..2080u down to 0.78 V at 0.25 mV/us
Vout vout 0 PWL(0 0.9 60u 0.9 60.01u {vout_uv_overdrive} 70u {vout_uv_overdrive}
+ 70.01u 0.9 80u 0.9 80.01u {vout_ov_overdrive} 90u {vout_ov_overdrive}
+ 90.01u 0.9 100u 0.9 160u 0.78 1120u 1.02 2080u 0.78 2090u 0.78)

* output ladder stand-in: 147 units of 12.2 kOhm, UV at 105, OV at 92
Rladder_top vout UV {42*12.2k}
Rladder_mid UV OV {13*12.2k}
Rladder_bottom OV 0 {92*12.2k}

* device under test
Xdut vin_block 0 UV OV VREF EN_AMP BIAS_OK PG NB PB ldo_pg

* PG load: one buf_1 input
Xload PG 0 0 supply supply pg_buffered sky130_fd_sc_hd__buf_1
Cload pg_buffered 0 2f

.control
tran 20n 2090u 0 0.2u

* sentinels: a failed meas leaves these, and they fail the checks
let half = 0.5*v(supply)[0]
let pg_disabled = 9
let iv_off = 1
let pg_nominal = -1
let iv_on = 1
let t_uv = -1
let t_ov = -1
let v_uv_rise = -1
let v_ov_rise = -1
let v_ov_fall = -1
let v_uv_fall = -1
let pg_up_080 = 9
let pg_up_100 = 9
let pg_down_100 = 9
let pg_down_080 = 9
let t_rise1 = -1
let t_fall1 = -1
let t_rise2 = -1
let t_fall2 = -1
let pg_tail_max = 9

* disabled: EN_AMP low, bias on
meas tran pg_disabled find v(PG) at=15u
meas tran iv_off avg i(Vsense) from=10u to=19u
* enabled, VOUT = 0.9 V
meas tran pg_nominal find v(PG) at=55u
meas tran iv_on avg i(Vsense) from=40u to=58u
* delay for 20 mV overdrive
meas tran t_uv when v(PG)=$&half fall=1 td=60u
meas tran t_ov when v(PG)=$&half fall=1 td=80u
* trip points on the triangle
meas tran v_uv_rise find v(vout) when v(PG)=$&half rise=1 td=160u
meas tran v_ov_rise find v(vout) when v(PG)=$&half fall=1 td=160u
meas tran v_ov_fall find v(vout) when v(PG)=$&half rise=1 td=1120u
meas tran v_uv_fall find v(vout) when v(PG)=$&half fall=1 td=1120u
* no chatter: rise, fall on the up ramp, rise, fall on the down ramp, then low
meas tran t_rise1 when v(PG)=$&half rise=1 td=160u
meas tran t_fall1 when v(PG)=$&half fall=1 td=160u
meas tran t_rise2 when v(PG)=$&half rise=2 td=160u
meas tran t_fall2 when v(PG)=$&half fall=2 td=160u
let t_tail = t_fall2 + 1u
meas tran pg_tail_max max v(PG) from=$&t_tail to=2090u
* PG at 0.80 V and 1.00 V on both ramps
meas tran pg_up_080 find v(PG) at=240u
meas tran pg_up_100 find v(PG) at=1040u
meas tran pg_down_100 find v(PG) at=1200u
meas tran pg_down_080 find v(PG) at=2000u

* results
let uv_fall_pct = 100*v_uv_fall/0.9
let uv_rise_pct = 100*v_uv_rise/0.9
let ov_rise_pct = 100*v_ov_rise/0.9
let ov_fall_pct = 100*v_ov_fall/0.9
let uv_hysteresis_pct = uv_rise_pct - uv_fall_pct
let ov_hysteresis_pct = ov_rise_pct - ov_fall_pct
let low = 0.1*v(supply)[0]
let pg_low_outside = (pg_up_080 lt low) and (pg_up_100 lt low) and (pg_down_100 lt low) and (pg_down_080 lt low)
let pg_low_disabled = pg_disabled lt low
let pg_clean_edges = (t_rise1 gt 160u) and (t_fall1 gt t_rise1) and (t_rise2 gt 1120u) and (t_fall2 gt t_rise2) and (pg_tail_max lt low)
let pg_high_nominal = pg_nominal gt 0.9*v(supply)[0]
let t_delay_uv_us = (t_uv - 60.005u)*1e6
let t_delay_ov_us = (t_ov - 80.005u)*1e6
let t_delay_us = t_delay_uv_us
if t_delay_ov_us gt t_delay_us
  let t_delay_us = t_delay_ov_us
end
let ivin_ua = iv_on*1e6
let ivin_off_ua = iv_off*1e6
let measures_ok = (t_uv gt 0) and (t_ov gt 0) and (v_uv_rise gt 0) and (v_ov_rise gt 0) and (v_ov_fall gt 0) and (v_uv_fall gt 0)

print uv_fall_pct uv_rise_pct ov_rise_pct ov_fall_pct
print uv_hysteresis_pct ov_hysteresis_pct
print pg_low_outside pg_low_disabled pg_high_nominal pg_clean_edges
print t_delay_uv_us t_delay_ov_us t_delay_us
print ivin_ua ivin_off_ua
print measures_ok
.endc
.end
