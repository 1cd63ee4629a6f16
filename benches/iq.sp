Rufous-rail ground current at each range's minimum load
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param active=0 load=20u
Vin vin_source 0 {vdd}
Vrange range_source 0 {active*vdd}
Xdrive vin_source range_source vin vref range bench_drive
Xdut vin vout 0 vref range rufous_rail
Xload vout 0 load_bias bench_load
Iload 0 load_bias {load}

* Ground current is VIN's current less the load's, averaged over the last
* 20 us of a transient, because an operating point can hide a wrong state.
.save i(vin) i(v.xload.vsense) v(xdut.xregulator.xcore.xbias.rsrc)
.control
set ranges = ( sleep active )
set actives = ( 0 1 )
set loads = ( 20u 200u )
foreach point 1 2
  alterparam active = $actives[$point]
  alterparam load = $loads[$point]
  reset
  tran 0.2u 60u
  meas tran supply avg i(vin) from=40u to=60u
  meas tran drawn avg i(v.xload.vsense) from=40u to=60u
  meas tran reference avg v(xdut.xregulator.xcore.xbias.rsrc) from=40u to=60u
  let iq = (-supply - drawn) * 1e6
  let ref_mv = reference * 1000
  echo "ref_$ranges[$point]_mv = $&ref_mv"
  if ref_mv > 20
    echo "iq_$ranges[$point] = $&iq"
  end
end
.endc
.end
