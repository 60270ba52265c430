* checkpoint measure: errors of 5, 12, 3, 20 and 7 mV; the worst is fourth
* expect vout_error_mv 20 0.05
VTR  tr   0 PWL(0 0 10u 0 70u 60)
VO   vout 0 PWL(0 0.9 15u 0.905 28u 0.888 40u 0.903 52u 0.92 64u 0.893 75u 0.9)
.control
tran 10n 75u
.endc
.include benches/measure/checkpoints.inc
.end
