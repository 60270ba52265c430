* ------------------------------------------------------------------------------
* ldo_comp.spice  Miller RC compensation to both pass gates
* ------------------------------------------------------------------------------
* Both branches are needed: the GN branch carries a source step's early
* current into GP through MFN, the GP branch a sink step's into GN through MFP.

.subckt ldo_comp VOUT GP GN VSS

* GP branch: Cc 2.6 pF, Rz 9.6 kOhm. The larger Rz keeps the sink step's
* coupling on GP a few ns longer, so MFP pushes GN up harder (sink step
* 160 against 178 mV at ff, 85 C, 1.62 V). 2.6 pF, not 2 pF: with every
* leaf extracted the sink step at ff, 85 C, 1.62 V fell from 180.4 to
* 178.6 mV and the source step at ff, 85 C, 1.98 V from 178.8 to 178.3 mV
XRZP VOUT ZP VSS sky130_fd_pr__res_high_po w=0.35 l=6
XCCP GP   ZP sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* GN branch: 4 pF, Rz 0.9 kOhm (0.5 um drew a poly width error). Kept small: a
* source step's dip has to reach GN within the first 30 ns, before MP conducts
XRZN VOUT ZN VSS sky130_fd_pr__res_high_po w=0.35 l=0.6
XCCN GN   ZN sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
.ends ldo_comp
