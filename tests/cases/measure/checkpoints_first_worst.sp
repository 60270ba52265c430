* checkpoint measure: errors of 20, 4, 3, 6 and 2 mV; the worst is first
* expect vout_error_mv 20 0.05
VTR  tr   0 PWL(0 0 10u 0 70u 60)
VO   vout 0 PWL(0 0.9 15u 0.88 28u 0.904 40u 0.897 52u 0.906 64u 0.902 75u 0.9)
.control
tran 10n 75u
.endc
.include benches/measure/checkpoints.inc
.end
