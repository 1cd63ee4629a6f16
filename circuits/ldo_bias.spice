.subckt ldo_bias VIN VSS RANGE NBIAS ACT ACT_B READY PBIAS

* BETA MULTIPLIER
* Every multi-finger PMOS copy keeps its total W at 7 um or more. Below that the kit
* selects a bin whose vsat goes negative for 2 um fingers, or a different bin altogether,
* and the mirror ratios no longer hold.
* sa, sb and sd give the NMOS diffusion as drawn, each finger second from one end of a
* four-gate island, so the length-of-diffusion term is simulated. The PMOS rows carry
* none: XMS and XMA take positions whose diffusion averages that of XMP1 and XMP2, and
* XMA spreads over four rows, which one device line can't describe.
XMP1 ngate PBIAS VIN VIN sky130_fd_pr__pfet_01v8 W=16 L=2.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ 25 nA a finger, gm/Id 17, Vsg 1.0 V at ss_cold
XMP2 PBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 W=16 L=2.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ matched to XMP1
XM1 ngate ngate VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 sa=2.57 sb=2.57 sd=0.28  $ gm/Id 26 at 0.2 uA, Vgs 0.42 V at ss_cold
XM2A PBIAS ngate rsrc VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 sa=2.57 sb=2.57 sd=0.28  $ K = 4 from four units of XM1
XM2B PBIAS ngate rsrc VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 sa=2.57 sb=2.57 sd=0.28
XM2C PBIAS ngate rsrc VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 sa=2.57 sb=2.57 sd=0.28
XM2D PBIAS ngate rsrc VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 sa=2.57 sb=2.57 sd=0.28

* 8 x 29 kOhm, 47 mV at 0.2 uA
XR1 rsrc rs1 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR4 rs3 rs4 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR5 rs4 rs5 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR6 rs5 rs6 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR7 rs6 rs7 VSS sky130_fd_pr__res_high_po w=0.69 l=62
XR8 rs7 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=62

* START-UP
* XMU runs from PBIAS with its gate on ngate, so it is on only while PBIAS - ngate is
* large (zero state) and draws under 1 nA once the reference runs.
XMU kick ngate PBIAS VIN sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.8 nA at ff_hot when running
XMD kick ngate VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sinks 50 nA when running, 60x XMU
XMK PBIAS kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls 2.5 pF of PBIAS down in 0.5 us

* READY
XMRP rdet PBIAS VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 25 nA, rdet rises only with reference current
XMRN rdet kick VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Input capacitance of the first inverter is weighted toward VSS and its PMOS is lvt,
* so rdet does not ride up with VIN during a ramp and readyb follows VIN early.
XI1P readyb rdet VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N readyb rdet VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2P READY readyb VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N READY readyb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds READY low from VIN of 0.5 V

* TAIL BIAS
XMS NBIAS PBIAS VIN VIN sky130_fd_pr__pfet_01v8 W=10 L=2.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ 5/8 of the reference, 0.125 uA
XMA nact PBIAS VIN VIN sky130_fd_pr__pfet_01v8 W=50 L=2.5 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54  $ 25/8, adds 0.625 uA in active
* The switch is an NMOS because its source sits on NBIAS (0.4 to 0.57 V).
XSW nact ACT NBIAS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 sa=2.57 sb=4.85  $ unit of the amplifier tail

* RANGE BUFFER
XB1P ACT_B RANGE VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1N ACT_B RANGE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2P ACT ACT_B VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2N ACT ACT_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ldo_bias
