.subckt ldo_select VIN VSS VREF VREFI REFSEL REF_OK GATE REFIN EN

* REFSEL BUFFER
XS1P en_b REFSEL VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1N en_b REFSEL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2P EN en_b VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2N EN en_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE MUX
* NMOS switches alone, because a PMOS has no Vsg to turn on at 0.6 V. L 0.5 keeps
* the off switch's leakage into VREFI in the pA range at ff, 85 C.
XPIN VREF en_b REFIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINT VREFI EN REFIN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE HOLD
* In the second mode GATE is also held at VIN until REF_OK, beside the core's own
* hold on READY, so the loop never starts on a VREFI that is not there yet.
XK1P ok_b REF_OK VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1N ok_b REF_OK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2PA hold_b EN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2PB hold_b ok_b VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2NA hold_b EN stack VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2NB stack ok_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to the core's hold device, lvt so it conducts ahead of the pass device
XMH GATE hold_b VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends ldo_select
