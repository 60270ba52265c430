* psr measure: VOUT at 1/100 of VIN is 40 dB of rejection
* expect psr_db 40 0.01
VIN  vin 0 1.8 AC 1
E1   vout 0 vin 0 0.01
.control
ac dec 20 1k 10meg
.endc
.include benches/measure/psr.inc
.end
