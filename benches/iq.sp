Rufous-rail ground current at each range's minimum load
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param active=0 load=20u refsel=0 trim=8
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
Iload 0 load_bias {load}

* Ground current comes from a transient, because an operating point can hide
* a wrong state. measure.py averages the last 20 us.
.save i(vin) i(v.xload.vsense) v(xcore.xbias.rsrc)
.control
set wr_singlescale
set wr_vecnames
set ranges = ( sleep active )
set actives = ( 0 1 )
set loads = ( 20u 200u )
foreach point 1 2
  alterparam active = $actives[$point]
  alterparam load = $loads[$point]
  reset
  tran 0.2u 60u
  let supply = i(vin)
  let drawn = i(v.xload.vsense)
  let rsrc = v(xcore.xbias.rsrc)
  wrdata iq_$ranges[$point].dat supply drawn rsrc
end
.endc
.end
