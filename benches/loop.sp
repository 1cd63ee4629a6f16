Rufous-rail loop gain, broken between VOUT and the top of the divider
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param active=0 load=20u
Vin vin_source 0 {vdd}
Vrange range_source 0 {active*vdd}
Xdrive vin_source range_source vin vref range bench_drive
Xdut vin vout 0 vref range sense ldo_regulator
Xload vout 0 load_bias bench_load
Iload 0 load_bias {load}

* Voltage injection on the low-impedance side of the divider, so the FB pole
* stays in the loop. The DC loop is closed through the source.
Vinject sense vout dc 0 ac 1

.control
set points = ( 'sleep 0 20u' 'sleep 0 200u' 'active 1 200u' 'active 1 5m' )
.endc
.end
