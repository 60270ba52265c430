* psr.inc  rejection from VIN to VOUT at 100 kHz
* ------------------------------------------------------------------------------
* Needs an AC run with VIN at AC 1. A positive figure is rejection.
.control
meas ac gain_100k find vdb(vout) at=100k
let psr_db = -gain_100k
print psr_db
.endc
