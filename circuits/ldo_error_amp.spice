.subckt ldo_error_amp VIN VSS VREF FB GATE NBIAS READY

* sa, sb and sd give the diffusion as drawn. Each side of the pair and of the mirror takes
* every position of its rows once, and each tail copy, like the bias diode, is second
* from one end of a four-gate island.

* INPUT PAIR
* gm/Id 22 to 30 at 0.25 and 1.5 uA, W 40 for tail headroom at ss_cold, L 4 for VA 6 V
XM1 MIRROR FB TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 sa=0.29 sb=0.29 sd=0.28
XM2 GATE VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 sa=0.29 sb=0.29 sd=0.28

* MIRROR LOAD
* gm/Id 15 to 19, L 2 for VA 40 V, 40 um2 for offset
XM3 MIRROR MIRROR VIN VIN sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 sa=0.29 sb=0.29 sd=0.28
XM4 GATE MIRROR VIN VIN sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 sa=0.29 sb=0.29 sd=0.28

* TAIL
* Copies of the bias diode unit, gm/Id 20 to 26 at 0.125 and 0.75 uA each.
* The range changes the diode current only, which keeps switches out of the 0.13 V under the pair.
XMT1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 sa=2.57 sb=4.85
XMT2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 sa=2.57 sb=4.85
XMT3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 sa=2.57 sb=4.85
XMT4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 sa=2.57 sb=4.85

* GATE HOLD
* The hold device is lvt so that it conducts ahead of the pass device during a VIN ramp.
* L is 2 because at L 0.5 it leaks 50 nA into GATE at ff, 85 C (4 nA at L 2).
XMH GATE READY VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends ldo_error_amp
