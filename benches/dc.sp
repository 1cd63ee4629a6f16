Rufous-rail operating points at both ends of each load span
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param active=0
Vin vin_source 0 {vdd}
Vrange range_source 0 {active*vdd}
Xdrive vin_source range_source vin vref range bench_drive
* rufous_rail, with the core at the top level so that probes reach its nets
Xcore vin 0 vref fb gate vout isense range ldo_core
Xoutput vin vout 0 gate isense fb vout ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias 20u

* measure.py prints a figure only where the beta multiplier is out of its
* zero-current state (rsrc near 46 mV), because a DC solution can sit in it.
.control
set wr_singlescale
set wr_vecnames
dc Iload 20u 200u 180u
let vout = v(vout)
let rsrc = v(xcore.xbias.rsrc)
wrdata dc_sleep.dat vout rsrc

alterparam active=1
reset
dc Iload 200u 5m 4.8m
let vout = v(vout)
let rsrc = v(xcore.xbias.rsrc)
wrdata dc_active.dat vout rsrc
.endc
.end
