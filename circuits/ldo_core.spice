.subckt ldo_core VIN VSS VREF FB GATE VOUT ISENSE RANGE
Xbias VIN VSS RANGE nbias act act_b ready ldo_bias
Xamp VIN VSS VREF FB GATE nbias ready ldo_error_amp
Xmiller VIN VSS GATE VOUT ISENSE act act_b ldo_miller

* ESTIMATED WIRE LOADS
* act and act_b run from the bias corner across the Cc array to the Rz switch.
Cw_act act VSS 15f
Cw_act_b act_b VSS 15f
Cw_nbias nbias VSS 5f
Cw_ready ready VSS 5f
.ends ldo_core
