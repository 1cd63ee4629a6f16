* ldo_core in the form that Magic extracts it: flat, inner nets named xblock_net
.subckt ldo_core VIN VSS VREF FB GATE VOUT ISENSE RANGE
X0 nbias act xbias_nact VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X81 GATE xmiller_mid sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X82 xmiller_mid GATE sky130_fd_pr__cap_mim_m3_1
+ l=20 w=25 m=2
X83 GATE VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X84 xmiller_mid VOUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw148 xmiller_mid xmiller_seg 1.3934e-13
.ends ldo_core

.subckt ldo_pass VIN GATE VOUT ISENSE
XMP1 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 l=0.3 w=1000 nf=500
.ends ldo_pass
