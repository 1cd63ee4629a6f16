Rufous-rail range change at 200 uA
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param refsel=0 trim=8

* sleep to active at 100 us, back at 250 us, 20 ns edges
Vin vin_source 0 {vdd}
Vrange range_source 0 PWL(0 0 100u 0 100.02u {vdd} 250u {vdd} 250.02u 0)
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
* rufous_rail, with its blocks at the top level so that probes reach their nets
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias 200u

.save v(vout) v(xcore.xmiller.x) v(xcore.xbias.rsrc)
.control
tran 0.05u 400u 0 0.1u
let vout = v(vout)
let x = v(xcore.xmiller.x)
let rsrc = v(xcore.xbias.rsrc)
set wr_singlescale
set wr_vecnames
wrdata range.dat vout x rsrc
.endc
.end
