Rufous-rail cold boot, sleep range, 20 uA
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param refsel=0 trim=8

* VIN from 0 in 10 us
Vin vin_source 0 PWL(0 0 10u {vdd})
Vrange range_source 0 0
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
* rufous_rail, with its blocks at the top level so that probes reach their nets
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias 20u

.save v(vout) v(xcore.xbias.rsrc) v(vrefi) v(vin_source)
.control
tran 0.1u 400u 0 0.2u uic
let vout = v(vout)
let rsrc = v(xcore.xbias.rsrc)
let vrefi = v(vrefi)
let vin = v(vin_source)
set wr_singlescale
set wr_vecnames
wrdata boot.dat vout rsrc vrefi vin
.endc
.end
