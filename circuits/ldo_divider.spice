.subckt ldo_divider SENSE FB VSS VIN TRIM3 TRIM2 TRIM1 TRIM0

* TOP COARSE UNITS
* Each half is nine coarse and eight fine units, so T8 sits at exactly half of SENSE.
XRT1 SENSE U1 VSS sky130_fd_pr__res_high_po w=0.35 l=127 $ 124.5 kOhm, nine make 1.12 MOhm of the 1.2 MOhm half
XRT2 U1 U2 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRT3 U2 U3 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRT4 U3 U4 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRT5 U4 U5 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRT6 U5 U6 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRT7 U6 U7 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRT8 U7 U8 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRT9 U8 T0 VSS sky130_fd_pr__res_high_po w=0.35 l=127

* FINE UNITS AND TAPS
* One fine unit moves VOUT by 0.81% at code 1000. A higher code taps lower on
* the string and raises VOUT. The sixteenth unit sits below T15 to balance the halves.
XRF1 T0 T1 VSS sky130_fd_pr__res_high_po w=0.35 l=9 $ 9.72 kOhm, 0.81% of the 1.2 MOhm half
XRF2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF6 T5 T6 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF7 T6 T7 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF8 T7 T8 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF9 T8 T9 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF10 T9 T10 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF11 T10 T11 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF12 T11 T12 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF13 T12 T13 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF14 T13 T14 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF15 T14 T15 VSS sky130_fd_pr__res_high_po w=0.35 l=9
XRF16 T15 D0 VSS sky130_fd_pr__res_high_po w=0.35 l=9

* BOTTOM COARSE UNITS
XRB1 D0 D1 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRB2 D1 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRB3 D2 D3 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRB4 D3 D4 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRB5 D4 D5 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRB6 D5 D6 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRB7 D6 D7 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRB8 D7 D8 VSS sky130_fd_pr__res_high_po w=0.35 l=127
XRB9 D8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=127

* TRIM COMPLEMENTS
XI0P trim0_b TRIM0 VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the select block's buffer
XI0N trim0_b TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P trim1_b TRIM1 VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI1N trim1_b TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P trim2_b TRIM2 VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N trim2_b TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3P trim3_b TRIM3 VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI3N trim3_b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP MUX, TRIM0
* NMOS switches alone, since every tap sits near VREF, where a PMOS has no Vsg.
* No switch carries string current, so its resistance never enters the ratio.
XS0A A0 trim0_b T0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 9.4 kOhm at ss_cold and 1.62 V, so the path of four keeps the FB pole above 3 MHz
XS0B A0 TRIM0 T1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1A A1 trim0_b T2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1B A1 TRIM0 T3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2A A2 trim0_b T4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2B A2 TRIM0 T5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3A A3 trim0_b T6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3B A3 TRIM0 T7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4A A4 trim0_b T8 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4B A4 TRIM0 T9 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5A A5 trim0_b T10 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5B A5 TRIM0 T11 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6A A6 trim0_b T12 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6B A6 TRIM0 T13 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7A A7 trim0_b T14 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS7B A7 TRIM0 T15 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP MUX, TRIM1
XS8A B0 trim1_b A0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS8B B0 TRIM1 A1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS9A B1 trim1_b A2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS9B B1 TRIM1 A3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS10A B2 trim1_b A4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS10B B2 TRIM1 A5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS11A B3 trim1_b A6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS11B B3 TRIM1 A7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP MUX, TRIM2
XS12A C0 trim2_b B0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS12B C0 TRIM2 B1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS13A C1 trim2_b B2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS13B C1 TRIM2 B3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAP MUX, TRIM3
XS14A FB trim3_b C0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS14B FB TRIM3 C1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LEAD CAPACITOR
* It sits on the mux output, so it sees FB whatever the code. The top plate
* comes first, so the met3 plate and its substrate parasitic go on SENSE.
XCL FB SENSE sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.66 pF, sized against FB and the tree, so FB stays within 7% of half of SENSE to 3 MHz

.ends ldo_divider
