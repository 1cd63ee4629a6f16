.subckt ldo_core VIN VSS VREF FB GATE VOUT ISENSE RANGE
X81 GATE xmiller_mid sky130_fd_pr__cap_mim_m3_1 l=thirty w=30
.ends ldo_core
