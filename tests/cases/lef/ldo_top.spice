* ldo_top's ports, as ip/ldo_top.spice has them
.subckt ldo_top VIN VSS VOUT VREF IBIAS EN_BIAS EN_AMP EN_PASS PG
+ SVF0 SVF1 SVF2 SVF3 SVF4 SVF5 SVF6 SVF7 SVC0 SVC1 SVC2 SVC3 SVC4 SVC5 SVC6 SVC7
+ SUV0 SUV1 SUV2 SUV3 SUV4 SUV5 SUV6 SUV7 SOV0 SOV1 SOV2 SOV3
+ SOV4 SOV5 SOV6 SOV7
XPASS VIN VSS VOUT ldo_pass
.ends ldo_top
