* a netlist without .subckt ldo_top
.subckt ldo_pass VIN VSS VOUT
.ends ldo_pass
