* checkpoint measure: ready never rose, so no checkpoint exists: must fail
* expect fail
VTR  tr   0 0
VO   vout 0 0.9
.control
tran 10n 75u
.endc
.include benches/measure/checkpoints.inc
.end
