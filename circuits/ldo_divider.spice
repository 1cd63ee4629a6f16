.subckt ldo_divider SENSE FB VSS VIN TRIM3 TRIM2 TRIM1 TRIM0

* TOP HALF
* Both halves are ten identical units of 120 kOhm (w 0.35, l 120), so the ratio is 0.5 by construction.
XRT1 SENSE T1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRT4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRT5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRT6 T5 T6 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRT7 T6 T7 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRT8 T7 T8 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRT9 T8 T9 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRT10 T9 FB VSS sky130_fd_pr__res_high_po w=0.35 l=120

* BOTTOM HALF
XRB1 FB B1 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRB2 B1 B2 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRB3 B2 B3 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRB4 B3 B4 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRB5 B4 B5 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRB6 B5 B6 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRB7 B6 B7 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRB8 B7 B8 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRB9 B8 B9 VSS sky130_fd_pr__res_high_po w=0.35 l=120
XRB10 B9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=120

* LEAD CAPACITOR
* Sized to the FB node (amplifier input and string parasitics) so the tap stays at 0.5 up to 1 MHz.
* The top plate comes first. The met3 plate goes on SENSE, so its substrate parasitic stays off FB.
XCL FB SENSE sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ends ldo_divider
