.subckt ldo_core VIN VSS VREF FB GATE VOUT ISENSE RANGE
X1 xmiller_mid xmiller_x VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.2
X2 GATE VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends ldo_core
