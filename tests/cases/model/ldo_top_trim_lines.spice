* a small ldo_top with every inner net and two select lines on a continuation line
.subckt ldo_top VIN VSS VOUT VREF IBIAS EN_BIAS EN_AMP EN_PASS PG
+ SVF0 SOV7
XBIAS VIN VSS IBIAS EN_BIAS BIAS_OK NB PB ldo_bias
XCORE VIN VSS VOUT FB VREF GP GN EN_AMP RELEASE NB PB ldo_core
XPASS VIN VSS VOUT GP GN EN_PASS BIAS_OK UV FB OV RELEASE
+ SVF0 SOV7 ldo_pass
.ends ldo_top
