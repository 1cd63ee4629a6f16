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
* In the second mode GATE is also held until REF_OK, beside the core's own hold on
* READY, so the loop never starts on a VREFI that is not there yet. The hold is an
* lvt diode, which clamps GATE about 0.45 V under VIN, where the pass device is
* still off, so the gate has less to fall once REF_OK releases it.
XK1P ok_b REF_OK VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1N ok_b REF_OK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2PA hold_b EN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2PB hold_b ok_b VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2NA hold_b EN stack VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2NB stack ok_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHS clamp hold_b VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ switch, as the core's hold device
XMHD GATE GATE clamp VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ clamp, 0.45 V under VIN at a few hundred nA

.ends ldo_select
