Rufous-rail operating points at both ends of each load span
.include $ROOT/benches/fixture.spice
.include $ROOT/circuits/ldo_core.spice
.include $ROOT/circuits/rufous_rail.spice

.param active=0
Vin vin_source 0 {vdd}
Vrange range_source 0 {active*vdd}
Xdrive vin_source range_source vin vref range bench_drive
Xdut vin vout 0 vref range rufous_rail
Xload vout 0 load_bias bench_load
Iload 0 load_bias 20u

* A figure is printed only where the beta multiplier is out of its
* zero-current state (rsrc near 46 mV), because a DC solution can sit in it.
.control
dc Iload 20u 200u 180u
let rsrc = v(xdut.xregulator.xcore.xbias.rsrc)
let sleep_low = v(vout)[0]
let sleep_high = v(vout)[1]
let loadreg = abs(sleep_high - sleep_low) * 1000
let ref_mv = vecmin(rsrc) * 1000
echo "ref_sleep_mv = $&ref_mv"
if ref_mv > 20
  echo "vout_sleep = $&sleep_low"
  echo "vout_sleep = $&sleep_high"
  echo "loadreg_sleep = $&loadreg"
end

alterparam active=1
reset
dc Iload 200u 5m 4.8m
let rsrc = v(xdut.xregulator.xcore.xbias.rsrc)
let active_low = v(vout)[0]
let active_high = v(vout)[1]
let loadreg = abs(active_high - active_low) * 1000
let ref_mv = vecmin(rsrc) * 1000
echo "ref_active_mv = $&ref_mv"
if ref_mv > 20
  echo "vout_active = $&active_low"
  echo "vout_active = $&active_high"
  echo "loadreg_active = $&loadreg"
end
.endc
.end
