Rufous-rail operating points at both ends of each load span
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param active=0 refsel=0 trim=8
Vin vin_source 0 {vdd}
Vrange range_source 0 {active*vdd}
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
* rufous_rail, with its blocks at the top level so that probes reach their nets
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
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
