.subckt ldo_miller VIN VSS GATE VOUT ISENSE ACT ACT_B

* MILLER CAPACITOR
* twelve 30 um plates, 21.8 pF at tt
XCC1 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC2 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC3 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC4 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC5 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC6 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC7 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC8 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC9 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC10 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC11 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCC12 GATE mid sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* NULLING RESISTOR
* Both segments keep their gates on x in either range and share the VOUT n-well with Md.
* segment A, 1240 um for Rz x gm_pass 1.36 to 1.97 over 20 to 200 uA at tt
XRA1 mid x VOUT VOUT sky130_fd_pr__pfet_01v8 L=0.2 W=620 nf=310 ad=89.9 as=90.48 pd=709.9 ps=714.48
XRA2 mid x VOUT VOUT sky130_fd_pr__pfet_01v8 L=0.2 W=620 nf=310 ad=89.9 as=90.48 pd=709.9 ps=714.48
* segment B, parallel with A in active for Rz x gm_pass 1.35 to 2.14 over 0.2 to 5 mA at tt
XRB mid x seg VOUT sky130_fd_pr__pfet_01v8 L=0.2 W=600 nf=300 ad=87 as=87.58 pd=687 ps=691.58
* The range switch sits in the channel of B on the VOUT side, so its gate edge lands on VOUT and not on x.
* 24 Ohm at tt against 109 Ohm of segment B at 5 mA
XSW seg ACT_B VOUT VOUT sky130_fd_pr__pfet_01v8 L=0.2 W=400 nf=200 ad=58 as=58.58 pd=458 ps=462.58

* RZ BOUND
* 15 kOhm keeps Cc on VOUT while the replica is off (VOUT under 0.5 V)
XRBD mid VOUT VSS sky130_fd_pr__res_high_po W=0.69 L=30.7

* REPLICA
* 1.25 uA/um at 5 mA, half the density of MP, holds x at 0.24 V at ss_cold
XMD x x VOUT VOUT sky130_fd_pr__pfet_01v8 L=0.2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* L 1.2 for output resistance, Vdsat 0.11 V at 5 uA against 0.24 V on x
XMN1 ISENSE ISENSE VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMN2 x ISENSE VSS VSS sky130_fd_pr__nfet_01v8 L=1.2 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends ldo_miller
