* ------------------------------------------------------------------------------
* ldo_core.spice  amplifier, class-AB control and compensation
* ------------------------------------------------------------------------------
* The one cell to be drawn. FB goes to the amplifier's non-inverting input.

.subckt ldo_core VIN VSS VOUT FB VREF GP GN EN_AMP RELEASE NB PB
XEA  VIN VSS FB VREF GP GN EN_AMP RELEASE PB ldo_ea
XAB  VIN VSS GP GN VOUT EN_AMP RELEASE NB PB ldo_classab
XCC  VOUT GP GN VSS ldo_comp

.ends ldo_core
