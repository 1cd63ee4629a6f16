Rufous-rail line step over the whole VIN range at each range's largest load
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

* VIN from 1.62 to 1.98 V at 50 us and back at 250 us, 1 us edges. RANGE
* follows the same steps, so an asserted range bit never sits above VIN.
.param active=0 load=200u refsel=0 trim=8
Vin vin_source 0 PWL(0 1.62 50u 1.62 51u 1.98 250u 1.98 251u 1.62)
Vrange range_source 0 PWL(0 {active*1.62} 50u {active*1.62} 51u {active*1.98} 250u {active*1.98} 251u {active*1.62})
Xdrive vin_source range_source vin vref range bench_drive
Xmode vin_source refsel trim3 trim2 trim1 trim0 bench_mode select={refsel} code={trim}
* rufous_rail, with its blocks at the top level so that probes reach their nets
Xcore vin 0 refin fb gate vout isense range pbias ldo_core
Xreference vin 0 en vrefi ref_ok pbias ldo_reference
Xselect vin 0 vref vrefi refsel ref_ok gate refin en ldo_select
Xoutput vin vout 0 gate isense fb vout trim3 trim2 trim1 trim0 ldo_output
Xload vout 0 load_bias bench_load
Iload 0 load_bias {load}

.save v(vout) v(vin) v(xcore.xbias.rsrc)
.control
set wr_singlescale
set wr_vecnames
set ranges = ( sleep active )
set actives = ( 0 1 )
set loads = ( 200u 5m )
foreach index 1 2
  alterparam active = $actives[$index]
  alterparam load = $loads[$index]
  reset
  tran 0.1u 450u 0 0.2u
  let vout = v(vout)
  let vin = v(vin)
  let rsrc = v(xcore.xbias.rsrc)
  wrdata linestep_$ranges[$index].dat vout vin rsrc
end
.endc
.end
