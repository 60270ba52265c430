* psr measure: VOUT at 10 times VIN reads -20 dB
* expect psr_db -20 0.01
VIN  vin 0 1.8 AC 1
E1   vout 0 vin 0 10
.control
ac dec 20 1k 10meg
.endc
.include benches/measure/psr.inc
.end
