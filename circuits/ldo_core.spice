.subckt ldo_core VIN VSS VREF FB GATE VOUT ISENSE RANGE PBIAS
Xbias VIN VSS RANGE nbias act act_b ready PBIAS ldo_bias
Xamp VIN VSS VREF FB GATE nbias ready ldo_error_amp
Xmiller VIN VSS GATE VOUT ISENSE act act_b ldo_miller
.ends ldo_core
