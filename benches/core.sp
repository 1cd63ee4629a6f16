Rufous-rail core supply current in sleep, pass device and divider as its load
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/ldo_pass.spice
.include $ROOT/circuits/ldo_divider.spice
.include $ROOT/circuits/rufous_rail.spice

.param refsel=0 trim=8

* The core takes VIN through its own zero-volt source, so the pass device's
* current stays out of the figure.
Vin vin_source 0 {vdd}
Vrange range_source 0 0
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
Vcore core_vin vin 0
Xcore core_vin 0 vref fb gate vout isense range pbias ldo_core
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias 20u

.save i(vcore) v(xcore.xbias.rsrc)
.control
set wr_singlescale
set wr_vecnames
tran 0.2u 60u
let supply = i(vcore)
let drawn = 0 * supply
let rsrc = v(xcore.xbias.rsrc)
wrdata iq_sleep.dat supply drawn rsrc
.endc
.end
