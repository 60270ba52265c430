* ------------------------------------------------------------------------------
* ldo_top.spice  termination-rail regulator macro, analog top
* ------------------------------------------------------------------------------
* Benches include this file; the blocks come from their own files. Each block
* buffers its enables on VIN. The wiring between the blocks is drawn
* (layout/ldo_top.tcl) and comes into the benches from its extraction. The
* trim's static select lines, one-hot per group (SVF fine and SVC coarse
* VOUT steps, SUV and SOV the power-good trips), go straight to the divider
* in the pass stage.

.subckt ldo_top VIN VSS VOUT VREF IBIAS EN_BIAS EN_AMP EN_PASS PG
+ SVF0 SVF1 SVF2 SVF3 SVF4 SVF5 SVF6 SVF7 SVC0 SVC1 SVC2 SVC3 SVC4 SVC5 SVC6 SVC7 SUV0 SUV1 SUV2 SUV3 SUV4 SUV5 SUV6 SUV7 SOV0 SOV1 SOV2 SOV3 SOV4 SOV5 SOV6 SOV7
XBIAS VIN VSS IBIAS EN_BIAS BIAS_OK NB PB ldo_bias
XCORE VIN VSS VOUT FB VREF GP GN EN_AMP RELEASE NB PB ldo_core
XPASS VIN VSS VOUT GP GN EN_PASS BIAS_OK UV FB OV RELEASE
+ SVF0 SVF1 SVF2 SVF3 SVF4 SVF5 SVF6 SVF7 SVC0 SVC1 SVC2 SVC3 SVC4 SVC5 SVC6 SVC7 SUV0 SUV1 SUV2 SUV3 SUV4 SUV5 SUV6 SUV7 SOV0 SOV1 SOV2 SOV3 SOV4 SOV5 SOV6 SOV7
+ ldo_pass
XPG   VIN VSS UV OV VREF EN_AMP BIAS_OK PG NB PB RELEASE ldo_pg

.ends ldo_top
