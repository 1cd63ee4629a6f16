.subckt ldo_core VIN VSS VREF FB GATE VOUT ISENSE RANGE
Xbias VIN VSS RANGE nbias act act_b ready ldo_bias
Xamp VIN VSS VREF FB GATE nbias ready ldo_error_amp
Xmiller VIN VSS GATE VOUT ISENSE act act_b ldo_miller
.ends ldo_core

.subckt ldo_miller VIN VSS GATE VOUT ISENSE ACT ACT_B
* MILLER CAPACITOR
XCC1 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30  $ first plate
XCC2 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC3 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XRBD mid VOUT VSS sky130_fd_pr__res_high_po W=0.69 L=30.7
.ends ldo_miller
