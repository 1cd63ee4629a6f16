Rufous-rail sleep load step, 20 to 200 uA and back with 1 us edges
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param refsel=0 trim=8

Vin vin_source 0 {vdd}
Vrange range_source 0 0
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
* rufous_rail, with its blocks at the top level so that probes reach their nets
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias PWL(0 20u 50u 20u 51u 200u 300u 200u 301u 20u)

.save v(vout) v(xcore.xbias.rsrc) i(v.xload.vsense)
.control
tran 0.1u 550u 0 0.2u
let vout = v(vout)
let rsrc = v(xcore.xbias.rsrc)
let drawn = i(v.xload.vsense)
set wr_singlescale
set wr_vecnames
wrdata sleepstep.dat vout rsrc drawn
.endc
.end
