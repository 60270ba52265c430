* ------------------------------------------------------------------------------
* ldo_comp.spice  Miller RC compensation to both pass gates
* ------------------------------------------------------------------------------
* Both branches are needed: the GN branch carries a source step's early
* current into GP through MFN.

.subckt ldo_comp VOUT GP GN VSS

* GP branch: Cc 2 pF. Rz is kept small (1.6 kOhm): at 54 kOhm its delay of
* Rz*Cc held the output's coupling off the gates for the first 100 ns of a
* load edge and the source step dipped 100 mV further
XRZP VOUT ZP VSS sky130_fd_pr__res_high_po w=0.35 l=1
XCCP ZP   GP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* GN branch: 3.5 pF, more than GP's, since this branch also carries
* the source step's early current
XRZN VOUT ZN VSS sky130_fd_pr__res_high_po w=0.35 l=1
XCCN ZN   GN sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
.ends ldo_comp
