* SOURCE IMPEDANCES
.subckt bench_drive vin_source range_source vin vref range
Rvin vin_source vin 0.5
Vref vref_source 0 0.6
Rref vref_source vref 10k
Rrange range_source range 1k
.ends bench_drive

* MODE PINS
* REFSEL and TRIM[3:0] are static and referred to VIN, so each follows the
* bench's VIN source through 1 kOhm, as a pin tied to VIN or VSS on the chip would.
.subckt bench_mode vin_source refsel trim3 trim2 trim1 trim0 params: select=0 code=8
Erefsel refsel_source 0 vin_source 0 {select}
Rrefsel refsel_source refsel 1k
Etrim3 trim3_source 0 vin_source 0 {floor(code / 8)}
Etrim2 trim2_source 0 vin_source 0 {floor(code / 4) - 2 * floor(code / 8)}
Etrim1 trim1_source 0 vin_source 0 {floor(code / 2) - 2 * floor(code / 4)}
Etrim0 trim0_source 0 vin_source 0 {code - 2 * floor(code / 2)}
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k
.ends bench_mode

* DOMAIN LOAD
* The sink mirrors the bench current on load_bias, so an unpowered domain
* draws nothing and VOUT never goes below ground. Vsense carries the load
* current alone, for ground-current and load figures.
* The mirror's reference copy is held at the sink's own drain voltage and its
* current is returned to load_bias, so the sink draws the bench current exactly.
* A plain diode sits 0.5 V lower and the sink drew 11% over at 20 uA. Under
* 0.6 V the copy stays at 0.6 V and the sink, in triode, draws less.
.subckt bench_load vout vss load_bias
Rroute vout rail sky130_fd_pr__res_generic_m4 w=10 l=435
Xdecap rail vss sky130_fd_pr__cap_mim_m3_1 w=707 l=707
Vsense rail sink 0
Xsink sink load_bias vss vss sky130_fd_pr__nfet_01v8 W=400 L=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
Bcopy copy vss V = max(v(sink, vss), 0.6)
Vcopy copy reference 0
Xreference reference load_bias vss vss sky130_fd_pr__nfet_01v8 W=400 L=1 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
Freference load_bias vss Vcopy 1
* a DC path for the first Newton step, 0.5 nA against 20 uA
Rstart load_bias vss 1G
* Gmin stepping can end on a false operating point with load_bias at hundreds of
* kV, where the model's mobility has collapsed and the sink draws 4 uA of 200 uA
* while Rstart carries the rest. The diode bounds load_bias at about 3.6 V, far
* above the 1.1 V that the sink needs at 10 mA (ss), and leaks under 1 pA below it.
Dclamp load_bias clamp bench_clamp
Vclamp clamp vss 3
.model bench_clamp d is=1e-14 n=1
.ends bench_load
