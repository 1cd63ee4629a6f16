.subckt ldo_reference VIN VSS EN VREFI REF_OK PBIAS

* ENABLE
* While EN is low, pg and fd sit at VIN, the PBIAS copies are cut and VREFI is
* pulled low, so the reference draws only leakage.
XE1P en_b EN VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N en_b EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF pg EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PNP PAIR
* Q1 is the middle of a 3 x 3 array and Q2 the eight around it.
XQ1 VSS VSS a sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* BRANCH MIRROR
* 105 nA a branch at tt, about 55 nA of it in the PNPs. Each device has 750 kOhm
* of res_high_po under its source (79 mV), which cuts its current mismatch to about 40%.
XMA a pg sa VIN sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 um2, 1.2% sigma between two undegenerated
XMB b pg sb VIN sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMO vr pg so VIN sky130_fd_pr__pfet_01v8 W=10 L=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* AMPLIFIER
* B drives the diode side, so pg rises and the branches fall when B rises above A.
XM1 d1 b tail VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ lvt for a common mode of 0.47 to 0.66 V; 160 um2 for 0.6 mV sigma
XM2 pg a tail VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM3 d1 d1 sd VIN sky130_fd_pr__pfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ small, so d1 slews in a few us; 1 MOhm under each for matching
XM4 pg d1 sm VIN sky130_fd_pr__pfet_01v8 W=5 L=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT1 tail nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 72 nA tail, three copies of XND
XMT2 tail nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 tail nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS FROM PBIAS
XSW cps en_b VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP nd PBIAS cps VIN sky130_fd_pr__pfet_01v8 W=2 L=2.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one finger of ldo_bias's mirror, 25 nA at tt
XND nd nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP AND REF_OK
* XMC copies about a third of the branch current. short stays high while that copy
* sinks less than XCU sources from PBIAS, which is 0.42 to 0.68 of the final current
* over the corners, and the kick holds until then. short starts high with VIN, so a
* VIN ramp can never raise REF_OK early.
XMC1 cd pg mc VIN sky130_fd_pr__pfet_01v8 W=3.5 L=20 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMC2 mc pg sc VIN sky130_fd_pr__pfet_01v8 W=3.5 L=20 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XCD cd cd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN short cd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS cus en_b VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a switch of its own, since XCL would feed nd through XCU and XCP
XCU short PBIAS cus VIN sky130_fd_pr__pfet_01v8 W=2 L=3.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 17 nA at tt
XCL short EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P REF_OK short VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N REF_OK short VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P kick REF_OK VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N kick REF_OK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICK
* The kick pulls d1 down beside pg, so the amplifier's mirror is already biased when
* the kick lets go and can pull pg back up at once.
XK1 pg kick k1 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3 k1 nd k2 VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ about 0.8 uA; L 1 keeps the load on nd small
XK4 d1 kick k3 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK5 k3 nd k2 VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half of XK3
XK2 k2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT FILTER
XCF vr VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* OUTPUT BUFFER
* The error amplifier's pair draws about 50 fC from REFIN when the range switches.
* On R3 alone that moved VOUT by 60 mV, so a follower drives VREFI.
XF1 fd vr ft VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 0.84 mV sigma for the pair, 0.14% of VREFI
XF2 VREFI VREFI ft VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XF3 fd fd VIN VIN sky130_fd_pr__pfet_01v8 W=2.5 L=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ small, so fd settles before REF_OK
XF4 VREFI fd VIN VIN sky130_fd_pr__pfet_01v8 W=2.5 L=5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XFT1 ft nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 72 nA, which recovers REFIN in about 1 us
XFT2 ft nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFT3 ft nd VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFOFF fd EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFPD VREFI en_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESISTORS
* Each card is one string of unit resistors (w 0.35, l 250, 250 kOhm at tt) as it
* will be drawn, so the ratios hold over process and temperature. The units of a
* string sit in series, and LVS merges them into the card.
* VREFI = R3 (dVbe / R1 + Vbe / R2) = 0.60 V.
XR1 b e2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000  $ 4 units, 1.0 MOhm
XR2A a VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12000  $ 48 units, R2 / R1 = 12 from the kit's PNP at 55 nA, not the textbook 10
XR2B b VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12000  $ 48 units
XR3 vr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5750  $ 23 units, 5.75 MOhm

* MIRROR DEGENERATION
XRSA VIN sa VSS sky130_fd_pr__res_high_po w=0.35 l=750  $ 3 units, 750 kOhm
XRSB VIN sb VSS sky130_fd_pr__res_high_po w=0.35 l=750  $ 3 units
XRSO VIN so VSS sky130_fd_pr__res_high_po w=0.35 l=750  $ 3 units
XRSC VIN sc VSS sky130_fd_pr__res_high_po w=0.35 l=750  $ 3 units
XRSD VIN sd VSS sky130_fd_pr__res_high_po w=0.35 l=1000  $ 4 units, 1 MOhm
XRSM VIN sm VSS sky130_fd_pr__res_high_po w=0.35 l=1000  $ 4 units

.ends ldo_reference
