* vin_ramp.sp  VIN and VDD ramp together with en already high
* ------------------------------------------------------------------------------
* Power-good must not rise while VOUT lies outside 92-108% of 0.9 V (row
* pg_rise_outside_startup); VOUT's largest value before power-good and the
* rest are printed for the datasheet.
.include ip/ldo_top.spice
.include benches/ldo_seq_cosim.spice
.param vdd=1.8

* one rail for VIN and VDD, ramped over 20 us; the bench rails stay up
VIN   vin   0 PWL(0 0 20u {vdd})
VDD   vdd   0 PWL(0 0 20u {vdd})
VBR   vbr   0 1.8
IB    vbr   ibias 500n
VREF  vrefs 0 0.6
RREF  vrefs vref 1k

* clock and controls follow the rail through 1 kOhm; en high from the start
BCLK  clki  0 V = v(vdd)*(sin(2*3.14159265*10e6*time) > 0 ? 1 : 0)
RCLK  clki  clk 1k
CCLK  clk   0 5f
RRST  vdd   rst_n 1k
RENS  vdd   en 1k

* test low and every trim pin at 0: code 0, the untrimmed design
XSEQ  vdd 0 clk rst_n en pg 0 0 0 0 0 0 0 0 0 0 0 0 0 en_bias en_amp en_pass ready fault
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_seq_cosim
XTOP  vin 0 vout vref ibias en_bias en_amp en_pass pg
+ svf0 svf1 svf2 svf3 svf4 svf5 svf6 svf7 svc0 svc1 svc2 svc3 svc4 svc5 svc6 svc7
+ suv0 suv1 suv2 suv3 suv4 suv5 suv6 suv7 sov0 sov1 sov2 sov3 sov4 sov5 sov6 sov7
+ ldo_top
XPGL  pg 0 0 vdd vdd pgbuf sky130_fd_sc_hd__buf_1
RT    vout 0 90
CL    vout 0 5p

.control
save v(vout) v(pg) v(vin) v(vdd) v(ready) v(en)
tran 10n 60u
let pg_high = v(pg) gt 0.5*v(vdd)
let before_pg = 1 - pg_high
let vout_max_before_pg = vecmax(before_pg*v(vout))
let over = v(vout) gt 0.972
let pg_while_over = vecmax(over*pg_high)
meas tran t_pg when v(pg)=0.9 rise=1
meas tran vout_end avg v(vout) from=55u to=60u
print vout_max_before_pg pg_while_over t_pg vout_end
* PG, on VIN, can't pass 0.9 V before VIN does, and en follows VDD, the same
* ramp: counting from en's crossing of 0.9 V takes in every rise of PG
let half_vdd = 0.9
.endc
.include benches/measure/pg_outside.inc
.end
