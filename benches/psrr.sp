Rufous-rail supply rejection in the active range
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param load=200u
Vin vin_source 0 {vdd} ac 1
Vrange range_source 0 {vdd}
Xdrive vin_source range_source vin vref range bench_drive
Xdut vin vout 0 vref range rufous_rail
Xload vout 0 load_bias bench_load
Iload 0 load_bias {load}

* Rejection is taken from the VIN pin to VOUT at both ends of the active span.
.control
foreach load 200u 5m
  alterparam load = $load
  reset
  op
  let ref_mv = v(xdut.xregulator.xcore.xbias.rsrc) * 1000
  set ref_mv = "$&ref_mv"
  ac dec 20 100 10meg
  let rejection = db(v(vin)) - db(v(vout))
  meas ac psrr_at_10k find rejection at=10k
  if $ref_mv > 20
    echo "psrr_10k = $&psrr_at_10k"
  end
end
.endc
.end
