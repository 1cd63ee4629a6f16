.subckt ldo_pass VIN GATE VOUT ISENSE

* PASS DEVICE
* ngspice bins the kit models on total width and has no bin above 1010 um, so MP is two equal halves.
* W 2000 for gm/Id 11.6 at 5 mA, ss_cold, gate at 0.50 V; L 0.3 for gm/gds 45; Vdsat 0.15 V against 0.42 V dropout
XMP1 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 L=0.3 W=1000 nf=500 ad=145 as=145.58 pd=1145 ps=1149.58
XMP2 VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 L=0.3 W=1000 nf=500 ad=145 as=145.58 pd=1145 ps=1149.58

* SENSE COPY
* one 2 um finger of the 1000 in MP, N = 1000 drawn
XMS ISENSE GATE VIN VIN sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE WIRING
* estimated wire load, about 1 mm of gate strap over the VIN well at 0.2 fF/um
CGW GATE VIN 0.2p

.ends ldo_pass
