* ------------------------------------------------------------------------------
* ldo_top.spice  termination-rail regulator macro, analog top
* ------------------------------------------------------------------------------
* Benches include this file; the blocks come from their own files. Each block
* buffers its enables on VIN.

.subckt ldo_top VIN VSS VOUT VREF IBIAS EN_BIAS EN_AMP EN_PASS PG
XBIAS VIN VSS IBIAS EN_BIAS BIAS_OK NB PB ldo_bias
XCORE VIN VSS VOUT FB VREF GP GN EN_AMP RELEASE NB PB ldo_core
XPASS VIN VSS VOUT GP GN EN_PASS BIAS_OK UV FB OV RELEASE ldo_pass
XPG   VIN VSS UV OV VREF EN_AMP BIAS_OK PG NB PB ldo_pg

* wire loads between blocks
CwNB  NB  VSS 30f
CwPB  PB  VSS 30f
CwFB  FB  VSS 10f
CwUV  UV  VSS 10f
CwOV  OV  VSS 10f
CwOK  BIAS_OK VSS 10f
CwRL  RELEASE VSS 10f
CwGP  GP  VSS 20f
CwGN  GN  VSS 20f
.ends ldo_top
