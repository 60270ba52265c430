tb_ldo_bias: bias mirrors and BIAS_OK, wake-up, currents, missing bias
* ------------------------------------------------------------------------------
* tb_ldo_bias.sp  bench for ldo_bias wake-up, currents and flag
* ------------------------------------------------------------------------------
* tt, from a scratch folder:  ngspice -b <repo>/benches/blocks/tb_ldo_bias.sp
* ss_cold (ff_hot: ff, 1.98, 85) into a scratch copy:
*   sed -e 's/ tt$/ ss/' -e 's/vin_supply=1.8/vin_supply=1.62/'
*       -e 's/^.temp 27/.temp -40/' -e 's|\.\./\.\./ip/|<repo>/ip/|'
* Timeline: off 0-1 us, EN_BIAS rises at 1 us (20 ns edges), on to 6 us, off.
* Case 2 repeats with IBIAS = 0; case 3 ramps IBIAS to find the flag trip.

* corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vin_supply=1.8
.temp 27

.include ../../ip/ldo_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies: block, consumer loads, IBIAS bench rail
Vin vin 0 {vin_supply}
Vload_supply load_supply 0 {vin_supply}
Vload_drain_n load_drain_n 0 0.9
Vload_drain_p load_drain_p 0 0.9
Vbench_rail bench_rail 0 {vin_supply}
Ibias bench_rail ibias 500n

* enable: 20 ns edges
Ven en_bias 0 PWL(0 0 1u 0 1.02u {vin_supply} 6u {vin_supply} 6.02u 0)

Xdut vin 0 ibias en_bias bias_ok nb pb ldo_bias

* consumers: 20 unit sinks on NB, 20 unit sources on PB, drains at 0.9 V
Xnb_load load_drain_n nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
Xpb_load load_drain_p pb load_supply load_supply sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20

* BIAS_OK fans out to four gates
Xok_load_a bias_ok 0 0 load_supply load_supply ok_load_a sky130_fd_sc_hd__inv_1
Xok_load_b bias_ok 0 0 load_supply load_supply ok_load_b sky130_fd_sc_hd__inv_1
Xok_load_c bias_ok 0 0 load_supply load_supply ok_load_c sky130_fd_sc_hd__inv_1
Xok_load_d bias_ok 0 0 load_supply load_supply ok_load_d sky130_fd_sc_hd__inv_1

.control
set noaskquit
option method=gear reltol=1e-4

* ---- case 1: nominal 500 nA (failed measures print 9999) ----
tran 2n 7u
let vhalf = v(vin)[0] / 2
let failed = 9999
let i_nb_total = failed
let i_pb_total = failed
let ivin_on = -failed
let ivin_off = -failed
let t_ok = failed
let t_nb_last = failed
let t_pb_last = failed
let nb_final = failed
let pb_final = failed
meas tran i_nb_total avg i(Vload_drain_n) from=5.5u to=5.95u
meas tran i_pb_total avg i(Vload_drain_p) from=5.5u to=5.95u
meas tran ivin_on avg i(Vin) from=4u to=5.95u
meas tran ivin_off avg i(Vin) from=0.5u to=0.99u
meas tran t_ok trig v(en_bias) val=$&vhalf rise=1 targ v(bias_ok) val=$&vhalf rise=1
meas tran nb_final find v(nb) at=5.95u
meas tran pb_final find v(pb) at=5.95u
let nb_error = abs(v(nb) / nb_final - 1)
let pb_error = abs(v(pb) / pb_final - 1)
meas tran t_nb_last when nb_error=0.01 cross=last from=1u to=5.95u
meas tran t_pb_last when pb_error=0.01 cross=last from=1u to=5.95u
let i_nb_unit_na = -i_nb_total / 20 * 1e9
let i_pb_unit_na = i_pb_total / 20 * 1e9
let ivin_on_ua = -ivin_on * 1e6
let ivin_off_na = -ivin_off * 1e9
let t_ok_us = t_ok * 1e6
let t_nb_settle_us = (t_nb_last - 1.01u) * 1e6
let t_pb_settle_us = (t_pb_last - 1.01u) * 1e6
let bias_ok_after_off_v = failed
let v_ibias_v = failed
meas tran v_ibias_v find v(ibias) at=5.95u
meas tran bias_ok_after_off_v find v(bias_ok) at=6.5u
echo "RESULTS nominal"
print i_nb_unit_na i_pb_unit_na ivin_on_ua ivin_off_na t_ok_us
print t_nb_settle_us t_pb_settle_us nb_final pb_final v_ibias_v bias_ok_after_off_v

* ---- case 2: IBIAS = 0 ----
alter Ibias dc=0
tran 2n 7u
let bias_ok_noibias_v = 9999
meas tran bias_ok_noibias_v max v(bias_ok) from=1u to=6u
echo "RESULTS no IBIAS"
print bias_ok_noibias_v

* ---- case 3: enabled, IBIAS ramps 0 to 600 nA in 24 us: flag trip ----
let vsupply = v(vin)[0]
alter @Ven[pwl] = [ 0 0 0.5u 0 0.52u $&vsupply ]
alter @Ibias[pwl] = [ 0 0 1u 0 25u 600n ]
tran 5n 25u
let vhalf = v(vin)[0] / 2
let t_trip = 9999
meas tran t_trip when v(bias_ok)=$&vhalf rise=1
let i_trip_na = (t_trip - 1u) / 24u * 600
echo "RESULTS trip"
print i_trip_na
.endc
.end
