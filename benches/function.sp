Rufous-rail whole function through boot, load steps and both range changes
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param refsel=0 trim=8

* SEQUENCE
* boot in sleep at 20 uA, 200 uA at 300 us, active at 400 us, 5 mA from 500
* to 600 us, sleep at 700 us, 20 uA at 800 us
Vin vin_source 0 PWL(0 0 10u {vdd})
Vrange range_source 0 PWL(0 0 400u 0 400.02u {vdd} 700u {vdd} 700.02u 0)
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
* rufous_rail, with its blocks at the top level so that probes reach their nets
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias PWL(0 20u 300u 20u 305u 200u 500u 200u 505u 5m 600u 5m 605u 200u 800u 200u 805u 20u)

.save v(vout) v(xcore.xbias.rsrc)
.control
tran 0.1u 900u 0 0.2u uic
let vout = v(vout)
let rsrc = v(xcore.xbias.rsrc)
set wr_singlescale
set wr_vecnames
wrdata function.dat vout rsrc
.endc
.end
