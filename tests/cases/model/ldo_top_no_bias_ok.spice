* an ldo_top whose BIAS_OK net is called otherwise
.subckt ldo_top VIN VSS VOUT VREF IBIAS EN_BIAS EN_AMP EN_PASS PG
XBIAS VIN VSS IBIAS EN_BIAS BIAS_GOOD NB PB ldo_bias
XCORE VIN VSS VOUT FB VREF GP GN EN_AMP RELEASE NB PB ldo_core
XPASS VIN VSS VOUT GP GN EN_PASS BIAS_GOOD UV FB OV RELEASE ldo_pass
.ends ldo_top
