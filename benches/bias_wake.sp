* ------------------------------------------------------------------------------
* bias_wake.sp  settling of NB and PB after EN_BIAS rises
* ------------------------------------------------------------------------------
* ldo_bias alone: 500 nA pushed into IBIAS from the bench 1.8 V rail, EN_BIAS
* rising at 1 us with a 5 ns edge through 1 kOhm. The lines carry their
* consumers' gate capacitance as capacitors: 0.45 pF on NB, 0.8 pF on PB, and
* BIAS_OK its 20 fF of gates. The figure, bias_settle_us, runs from EN_BIAS's
* rise until NB and PB stay within 2% of their final gate drive (NB from VSS,
* PB from VIN) and BIAS_OK is high; settle_1mv_us is the same with a 1 mV
* band (benches/measure/bias_settle.inc).
.param vdd=1.8 iref=500n

* supplies and bench references
VIN   vin   0 {vdd}
VBR   vbr   0 1.8
IB    vbr   ibias {iref}

* enable, 5 ns edge through 1 kOhm
VENS  ens   0 PWL(0 0 1u 0 1.005u {vdd})
RENS  ens   en_bias 1k

XBIAS vin 0 ibias en_bias bias_ok nb pb ldo_bias

* consumers' gates
CNB   nb      0 0.45p
CPB   pb      0 0.8p
CBO   bias_ok 0 20f

.control
set num_threads=1
save v(vin) v(en_bias) v(nb) v(pb) v(bias_ok)
* 1 ns steps: the settling time is read to the sample
tran 1n 8u 0 1n
let run_end = 8u
let half_vdd = 0.5*v(vin)[0]
.endc
.include benches/measure/bias_settle.inc
.end
